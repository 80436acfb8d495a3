# Core folds: resistor drop and the nfet cascodes at ss

With the reference raised to centre the trim range, the production search at ss ended on code 29 with no range
to spare, and its ratio hardly moved with the code at the top: -3.031 dB at code 28, -2.998 dB at 29 and
-2.971 dB at 30 (transient tones, extracted core), where a code should move it by about 0.15 dB.

Cause: each pfet fold biases its low-voltage cascode through a poly resistor (XRB, XRO, XRX). Its drop is Io R,
which the reference holds proportional to absolute temperature at every process, and it was sized for 0.2 V at
an Io of about 240 nA. At 320 nA and code 31 it reached 0.36 V. The input diode levels dx, dout and iob sit that
far below vdd minus the pfet's Vsg, and the nfet cascodes mcx, mco and mcq2 that hang from them left saturation.
An operating point of the schematic at ss, 27 C, 1.8 V, code 31 gave mcx and mco 42 mV of Vds (Vdsat 40 mV) and
mcq2 22 mV, and the pfet cascodes mpbc1 to mpbc3 112 mV. At ss, 0 C and 1.62 V the pfet diode alone takes 1.035 V.

The table holds fc from .ac of the whole schematic (probe decks of the macro, trim pins driven, 5 pF load).

| Resistor drop at Io(16), 27 C | ss, 27 C, 1.8 V: code 16 / 24 / 28 / 31 | ss, 0 C, 1.62 V: code 24 / 26 / 28 | ff, 27 C, 1.8 V: code 0 / 4 |
|---|---|---|---|
| 0.26 V (l = 1760, 880) | 6.93 / 8.01 / 8.31 / 8.35 kHz | not run | not run |
| 0.16 V (l = 1060, 530) | 6.98 / 8.20 / 8.81 / 9.26 kHz | 7.35 / 7.55 / 7.75 kHz, passband -0.34 to -0.44 dB | 7.24 / 8.26 kHz |
| 0.08 V (l = 530, 265) | 8.23 (24) / 8.54 (26) / 8.84 (28) kHz | 8.13 / 8.39 / 8.64 kHz, passband +0.17 dB | 7.25 / 8.27 kHz |

At 0.16 V the nfet cascodes still had 9 mV of Vds at ss, 0 C, 1.62 V and code 26, and fc fell by 11 to 12 %
from its 27 C, 1.8 V value, against the 12 % of fc_drift. At 0.08 V the same codes move by 1.2 to 2.3 %.

Fix: XRB and XRO are 520 squares of 0.69 um (l = 520), XRX l = 260 for its doubled current, a drop of about
0.08 V at Io(16) and 27 C. The cascode's lower Vsg adds about 0.1 V, so each 40/4 mirror device keeps about
0.18 V of Vsd, and 0.12 V at code 0 and 0 C. The drawn core was redrawn with these lengths and passed DRC and LVS
(`make layout-signoff`).
