# Output-noise contributors

## 1 Run

The figures below come from the schematic of the whole macro, with estimated wire loads and no drawn block. Each was
made by the sign-off bench noise, run alone as `signoff sim signoff/saptrel.toml noise --corner ss_cold` (ss process,
high res and cap, 0 C, 1.62 V). The bench trims at 27 C and 1.8 V of its process, holds the code, moves to the corner
and runs .noise of vout against vins from 100 Hz to 10 kHz, flicker included, with the sparse solver. ngspice keeps
every device's integrated output noise in the noise2 plot once .noise is given a summary interval, and the bench
writes the ten largest devices and the sum by block to noise_contributors.txt in its run folder. The same bench was
run at tt and ff_hot for comparison.

The totals at each corner are listed below.

| Corner | Trimmed code | Output noise (uV rms) | dr_db |
|---|---|---|---|
| ss_cold | 31 | 387.90 | 50.90 |
| tt | 15 | 423.25 | 50.39 |
| ff_hot | 2 | 443.82 | 49.93 |

At ss_cold the search ends on code 31, the top of the range, with a ratio of -3.008 dB.

## 2 Largest contributors at ss_cold

The ten largest devices at ss_cold are listed below. The share is of the total output noise power. The last column is
the dr_db that would remain with that device silent and every other device unchanged.

| Device | Function | Noise (uV rms) | Share (%) | dr_db without it |
|---|---|---|---|---|
| xcore.xmpb0 | input pfet of the bias fold | 185.43 | 22.85 | 52.02 |
| xgm.xmb | bias diode of the transconductor | 97.67 | 6.34 | 51.18 |
| xcore.xmpb2 | bias fold copy into h3 | 79.84 | 4.24 | 51.08 |
| xcore.xmpb3 | bias fold copy into h3 | 79.84 | 4.24 | 51.08 |
| xdac.xo80 | io8 output stack, top device | 77.21 | 3.96 | 51.07 |
| xgm.xmta | source sink of the vin side | 75.47 | 3.79 | 51.06 |
| xcore.xmq1 | output copy | 72.43 | 3.49 | 51.05 |
| xdac.xo83 | io8 output stack, bottom device | 72.23 | 3.47 | 51.05 |
| xcore.xmk | diode that sets k | 69.02 | 3.17 | 51.04 |
| xdac.xo82 | io8 output stack | 68.78 | 3.14 | 51.03 |

The input pfet of the bias fold alone carries almost a quarter of the noise power, about half of it flicker
(128 uV rms of flicker and 134 uV rms of channel noise, from the generator vectors in the session log of the same
run). Bias devices fill the rest of the list, and no loop device of the core is among the ten largest.

## 3 Shares by block

The sums by block at the three corners are listed below, in percent of the total output noise power. The testbench
row holds the 1 kOhm source and trim resistors.

| Block | ss_cold (%) | tt (%) | ff_hot (%) |
|---|---|---|---|
| xcore | 63.32 | 61.33 | 61.59 |
| xdac | 17.39 | 17.84 | 17.97 |
| xgm | 13.75 | 13.66 | 13.35 |
| xptat | 4.94 | 6.65 | 6.59 |
| xtia | 0.60 | 0.52 | 0.50 |
| testbench | 0.00 | 0.00 | 0.00 |

xcore.xmpb0 and xgm.xmb also lead at tt and ff_hot, where xcore.xmpb0 holds 19.88 % and 18.24 %. The bias lines are
not filtered yet, so the bias devices rather than the signal path set the floor.

## 4 After the bias filters

The same bench was run again on the design with every bias line filtered: the core's bias fold (XRBF and XCB,
47 Hz at most), the transconductor's tails and replica (gm-bias-filters.md) and the DAC's output legs
(dac-output-filter.md), with Iin,dc taken from the trimmed Io and the core simulated from its extracted layout
(`signoff sim signoff/saptrel.toml noise --corner X`). The extractor names the core's devices x1, x2 and so on.

| Corner | Trimmed code | Output noise (uV rms) | dr_db |
|---|---|---|---|
| ss_cold | 25 | 353.22 | 53.98 |
| tt | 15 | 327.58 | 53.79 |
| ff_hot | 5 | 298.72 | 53.57 |

The ten largest devices at ss_cold are listed below.

| Device | Noise (uV rms) | Share (%) |
|---|---|---|
| xdac.xrfilter | 56.00 | 2.51 |
| xgm.xmout_c | 41.51 | 1.38 |
| xgm.xrfilter_bias | 40.59 | 1.32 |
| xcore.x482 | 36.79 | 1.09 |
| xcore.x167 | 36.79 | 1.09 |
| xgm.xmout_a | 36.36 | 1.06 |
| xgm.xmfold_a | 36.25 | 1.05 |
| xcore.x15 | 32.38 | 0.84 |
| xcore.x752 | 32.38 | 0.84 |
| xcore.x393 | 32.38 | 0.84 |

No device holds more than 2.6 % of the noise power at any corner. The core holds 77 % of it, spread over its loop
devices and copies, the transconductor 14 % and the DAC 7 %, so the floor is now set by the signal path, as the
budget of the architecture assumes. Between the first section's run and this one, an intermediate design with the
core's and the transconductor's filters but unfiltered DAC legs gave 45.59 dB at ss_cold, where the reference and the
DAC held 57.6 % and 27.8 % of the noise power (dac-output-filter.md).
