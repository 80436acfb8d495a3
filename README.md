# Saptrel

Saptrel is an analog hard macro for SKY130: an 8.0 kHz second-order Butterworth low-pass for the anti-alias band of a
voice front end. It is a current-mode dynamic translinear filter in weak-inversion nfet_01v8, with a PTAT reference and
a 5-bit trim DAC that set its bias, a degenerated transconductor at the input and a transimpedance amplifier that
drives a 5 pF ADC sampling load. The cutoff is trimmed once in production.

```
            +--------------+ iref  +-----------------+ Io sinks
            | saptrel_ptat |------>| saptrel_trimdac |-----------------+
            +--------------+       +-----------------+                 v
                   | ibias        ^ trim4..trim0              +-----------------+
  vin, vcm --> +------------+  iin = Idc + Gm (vin - vcm)     |  saptrel_core   | iout  +-------------+
               | saptrel_gm |-------------------------------->|  loops, C1, C2  |------>| saptrel_tia |--> vout
               +------------+ ------------- idc replica ------------------------------->|  Rf, Cf     |   5 pF
                                                              +-----------------+       +-------------+
```

## 1 Results

The table below holds the figures of one whole `signoff run signoff/saptrel.toml`, made by `.ci/run` (`make check`)
on a clean clone of commit 2793a96, which added the start-up bench. Each comes from the schematic, since no block is drawn
yet. Worst means the worst corner of tt, ss_cold and ff_hot. The run ended SIGNOFF OPEN, and every row that is not
met, or not measured, stands in signoff/pending with its reason.

| Row | Worst figure | Limit | Status |
|---|---|---|---|
| main_tt | 26.1 dB at tt | at least 21 dB | met |
| main_corners | 21.2 dB at ss_cold | at least 21 dB | met |
| attenuation | 21.4 dB at ss_cold | at least 21 dB | met |
| fc_drift | 9.46 % at ss_cold, 0 C, 1.62 V | at most 12 % | met |
| power | 14.3 uW at tt | at most 20 uW | met |
| gain_sigma | 0.2998 dB at tt, 30 samples | at most 0.3 dB | met |
| startup | 0.99997 to 1.00003 | 0.98 to 1.02 | met |
| loop_pm | 58.5 degrees at ff_hot | at least 45 degrees | met |
| loop_gm | 21.0 dB at ss_cold | at least 10 dB | met |
| thd | 17.7 % at ss_cold (9.5 % at tt) | at most 1 % | missed |
| thd80_stretch | 14.3 % at tt | at most 1 % | missed (stretch) |
| fc_trim | 8.18 kHz at tt (code 16), 7.55 kHz at ss_cold (code 26), no value at ff_hot, where the search refused a passband gain of -3.57 dB | 7.76 to 8.24 kHz | missed |
| fc_untrimmed | 8.18 kHz at tt, 6.55 kHz at ss_cold | reported only | not measured at ff_hot |
| dr | 49.9 dB at ff_hot (50.9 dB at ss_cold) | at least 50 dB | missed |
| dr_stretch | 49.9 dB at ff_hot | at least 56 dB | missed (stretch) |
| local_pm, local_gm, model_fc | no bench yet | | not built |

The planted fault tests/faults/no_startup.patch (start-up branch removed) fails the startup row, as the sign-off
requires. Runs outside CI add the following records, each in doc/notes/ with the run that made it.

| Record | Figure | Source |
|---|---|---|
| gain_sigma over 300 samples (`make gain300`) | 0.307 dB, a miss | schematic, tt |
| branch headroom at ss_cold, code 31 (`make headroom`) | 12 of 40 branches under 100 mV, listed in doc/headroom.rst | gm/ID tables |
| output-noise contributors | xcore.xmpb0 leads with 22.9 % at ss_cold, doc/notes/noise-contributors.md | schematic |
| full scale from the transconductor's DC sweep | 180.7 mV at ss_cold and 231.0 mV at ff_hot, doc/notes/full-scale-at-corners.md | schematic |

## 2 Use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | What it runs |
|---|---|
| `make` | the typical-corner benches and their table |
| `make check` | pytest and the whole `signoff run signoff/saptrel.toml`, as CI does |

The project needs ngspice, the SKY130 kit under `PDK_ROOT` and `signoff`, the project's sign-off command. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list.

The production trim runs alone as `python3 -m saptrel.trim` (typical models, 27 C, 1.8 V). It prints each code it
tries with its two gains and the plot they came from, then the trimmed code.

## 3 Layout of the project

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level `saptrel.spice` with estimated wire loads |
| saptrel/ | the trim procedure, the tone measurement and the whole-macro benches |
| benches/ | plain ngspice decks of the sign-off, and block decks under benches/blocks/ |
| scripts/gmid_sweep.py | gm/ID tables of nfet_01v8 and pfet_01v8 swept from the kit (`make gmid`, into build/gmid) |
| scripts/headroom.py | branch headroom table at ss_cold (`make headroom`), written into doc/headroom.rst |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the core's derivation (core.rst), the headroom table (headroom.rst) and the design review table |
| doc/notes/ | one note a design failure or record, with its cause and fix |
| tests/ | pytest cases; inputs the tests write go in tests/cases/, planted faults in tests/faults/ |
