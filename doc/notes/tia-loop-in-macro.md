# Output amplifier loop measured on the wrong node

The output amplifier's loop bench loaded inn with 4 pF (2 pF each for the core and the replica) and took 58.5 to
75 degrees of phase margin from it. In the macro inn carries about 0.4 pF, so the feedback factor at high
frequency is near 0.7 rather than 0.2, and the loop crossed over near 0.8 MHz, where the driver's pole into the
5 pF load sits. Opened in the macro (benches/loop.sp, tt, Rz 1.3 MOhm, Cc 0.5 pF) it gave 33 to 43 degrees and
10 to 14 dB.

The loop bench now opens fb and out in the macro itself, at codes 0 and 31, at rest and at both full-scale input
extremes. The replica current joins inn at the top level, so the 1 Ohm resistor that stood for that wire is gone.
A sweep of Cc (0.5 to 1.8 pF) and Rz (0.33 to 1.3 MOhm) at the three corners chose Cc = 0.8 pF and Rz = 470 kOhm,
which gave 67 to 87 degrees and 22 to 26 dB in probe runs of that bench with the transconductor and core as they
stood before their own loops were compensated.
