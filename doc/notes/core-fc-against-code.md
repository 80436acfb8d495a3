# Core cutoff and full scale against trim code

fc is the -3 dB point of vout/vin from 100 Hz, by .ac of the whole schematic at 27 C and 1.8 V with each process's
own resistor and capacitor corner (tt typical, ss with both high, ff with both low). The runs are probe decks of the
macro with the trim pins driven, made on the final netlists: reference of 31 units, fold resistors of 0.08 V at
Io(16) (core-fold-resistor-headroom.md), the follower's network of 20 pF, 96 kOhm and 40 pF at k
(core-follower-gain-margin.md) and the larger pfet folds (gain-sigma-fold-mirrors.md).

| Process | Code 0 | Code 8 | Code 16 | Code 24 | Code 31 | fc(31) / fc(0) |
|---|---|---|---|---|---|---|
| tt | 5.40 kHz | 6.90 kHz | 8.39 kHz | 9.86 kHz | 11.13 kHz | 2.06 |
| ss | 4.33 kHz | 5.53 kHz | 6.72 kHz | 7.89 kHz | 8.91 kHz | 2.06 |
| ff | 6.96 kHz | 8.92 kHz | 10.84 kHz | 12.75 kHz | 14.41 kHz | 2.07 |

The span is 2.06 at every process, against 2.07 for the DAC's Io. The production search of the bench trim, which
simulates the extracted core, ends on these codes.

| Corner | Trimmed code | fc after trim | Codes to spare |
|---|---|---|---|
| tt | 15 | 8.067 kHz | 15 below, 16 above |
| ss_cold | 26 | 8.063 kHz | 5 above |
| ff_hot | 5 | 8.045 kHz | 5 below |

Earlier states of the design trimmed as follows. With the reference at 28 units, ss ended on code 31 with no range
to spare. At 30 units the trim gave codes 16, 31 and 6 (tt, ss_cold, ff_hot), and at 32 units 29 at ss_cold and 4 at
ff_hot, where the fold resistors still flattened fc at the top of the range. With the resistors shortened, 32 units gave 13, 23 and 4, and
31 units centre the range.

Full scale is half of Iin,dc over the transconductance, which the benches measure at their corner and code. Iin,dc
is Io, so full scale follows the code. The bench local, run at each corner on the extracted core, printed the
following.

| Corner | Code 0: Iin,dc, full scale | Code 31: Iin,dc, full scale |
|---|---|---|
| tt | 202.1 nA, 148.9 mV | 416.4 nA, 300.2 mV |
| ss_cold | 164.9 nA, 134.4 mV | 340.1 nA, 270.8 mV |
| ff_hot | 262.8 nA, 172.0 mV | 541.4 nA, 346.9 mV |

At the trimmed codes the benches main, thd and noise measured a full scale of 222.8 mV at tt (code 15),
244.8 mV at ss_cold (code 25) and 200.7 mV at ff_hot (code 5).
