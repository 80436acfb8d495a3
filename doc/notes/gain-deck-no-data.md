# Gain deck aborts with no data

The gain deck (`signoff sim signoff/saptrel.toml gain --corner tt`, with and without `--samples 0`) stopped in every
run with "no data saved for A.C. Small signal analysis" followed by "Too many iterations without convergence", so
gain_sigma had no value and the operating point looked fragile. The operating point was not at fault. In batch mode
ngspice builds its save list from the `.meas` lines and cannot parse `vdb(vout)` there ("can't parse 'vd'"), so it
saves nothing, aborts the analysis and reports the abort with the iteration-limit message. The same deck with
`.print ac vdb(vout)` in place of the measure, or run from a `.control` block, converged at tt and in the first three
mismatch samples. The deck now saves v(vout) explicitly. The 30 fixed-seed samples at tt then gave a sigma of
0.2998 dB against the specification's 0.3 dB, on the schematic.
