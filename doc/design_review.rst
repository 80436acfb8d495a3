Saptrel design review
=====================

1 Findings
----------

The plan was reviewed before design work by reviewers who had no part in it, working by hand from the specification,
the plan and the kit's models. The table gives each finding, its severity, the fix and the test or run that covers
it. "Open" means that the covering test or run does not exist yet or does not pass, and the item stands in
signoff/pending.

====  ========  ==========================================================  ==================================================
ID    Severity  Failing case and fix                                        Test or run
====  ========  ==========================================================  ==================================================
R1    serious   Binary search stops a whole step low. The search measures   tests/test_tones.py (target just below a code);
                the next code and keeps the nearer ratio.                   fc_trim at every corner (open)
R2    serious   Trim range off centre. Iref is set so that typical trims    main at tt trimmed at code 15; ss and ff passive
                near code 14.                                               extremes outside CI (open)
R3    serious   Benches' trimmed state undefined. Every bench searches at   saptrel/benches.py; main_tt
                27 C and 1.8 V of its process, holds the code, then
                measures at its corner.
R4    serious   Production trim never run as written. The trim bench runs   trim bench (fc_trim, open)
                saptrel.trim with transient tones.
R5    serious   Silent rerun failure. strict_errorhandling in every         tests/test_tones.py (repeated plot, unrequested
                session, and the search refuses a repeated plot, an         code, passband far from design)
                unrequested code and a far passband gain.
R6    serious   Start-up ratio passes a dead reference. Reference from a    start bench (startup); planted fault
                forced-live run, printed only when that run is live.        tests/faults/no_startup.patch
R7    serious   Ix fold does not fit ss_cold. Sourced currents fold         doc/headroom.rst (make headroom); 12 of 40
                through self-biased cascoded pfet mirrors.                  branches miss, the folds among them (open)
R8    serious   Gain-mismatch budget incomplete. Large loop units and       gain_sigma with 30 samples; make gain300 gives
                copies, all loop devices at Vds = Vgs.                      0.307 dB over 300 samples (open)
R9    serious   Per-copy DAC arrays cannot match. One weighted array, then  gain_sigma
                fixed strong-inversion copies.
R10   serious   Dynamic-range budget incomplete. C1 = C2 = 80 pF.           noise bench, contributors at ss_cold in
                                                                            doc/notes/noise-contributors.md (dr open)
R11   serious   Model blind to gate capacitance and slope.                  model_fc (open)
R12   minor     Signed percentages fail lone maxima. Benches print          saptrel/benches.py
                magnitudes.
R13   minor     Model sweeps cannot show clipping.                          model (open)
R14   minor     Supply current undercounted.                                power
S1    serious   Core and transconductor feedback loops have no stability    the core's flipped follower oscillated in
                bench, and .ac at rest hides an oscillation.                transient with a clean .ac; local_pm and
                                                                            local_gm (open)
====  ========  ==========================================================  ==================================================
