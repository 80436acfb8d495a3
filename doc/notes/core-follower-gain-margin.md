# Core follower: gain margin at ff_hot and the core's rejection

With 20 pF at dn, a 120 kOhm zero resistor XRF and 6 units (11 pF) of XCK at k, the follower's loop (loop 4 of the
bench local) kept 47.3 degrees of phase margin but only 9.8 dB of gain margin at ff_hot, code 31, at the positive
full-scale extreme, where its crossover reached 381 kHz. The loop gain grows with the square of the current through
mn and ms, so the highest current of the trim range sets the margins, while the lowest sets the core's rejection.
The drawn core then gave core_main 20.72 dB at ff_hot (extracted, Io = 283 nA), below 21 dB.

The table holds probe runs of the schematic: the bench core at Io = 283 nA and loop 4 of the bench local at ff_hot,
code 31, cases 1 and 4, each with one change to the follower's network.

| Change from 20 pF, 120 kOhm, 11 pF at k | core tt | core ss_cold | core ff_hot | loop 4 at ff_hot, code 31 |
|---|---|---|---|---|
| none | 22.04 dB | 22.84 dB | 20.92 dB | pm 47.3 deg, gm 9.8 dB |
| XRF 96 kOhm | 21.13 dB | 21.83 dB | 20.26 dB | pm 55.1 deg, gm 12.3 dB |
| 1.8 pF of MIM from dn to vss | 20.65 dB | 22.15 dB | 19.67 dB | pm 42.4 deg, gm 8.7 dB |
| 0.2 pF of MIM from n to vss | 22.01 dB | 22.83 dB | 20.89 dB | pm 47.1 deg, gm 9.7 dB |
| 11 units (20 pF) at k | 21.77 dB | 22.68 dB | 20.65 dB | pm 54.1 deg, gm 21.9 dB |
| 20 pF at k, XRF 144 kOhm | 22.73 dB | 23.60 dB | 21.34 dB | pm 46.5 deg, gm 14.8 dB |
| 20 pF at k, XRF 168 kOhm | 23.71 dB | 24.43 dB | 22.05 dB | pm 39.4 deg, gm 11.5 dB |
| 20 pF at k, XRF 192 kOhm | 24.73 dB | 25.18 dB | 22.79 dB | pm 33.2 deg, gm 9.6 dB |

The gain margin was lost at k: more capacitance there restores it at no cost in phase. A larger XRF then buys
rejection with phase margin. The core now has 20 pF at k and XRF of 144 kOhm (a zero near 55 kHz). With the
reference raised by 7 % to centre the trim range, the worst case of loop 4 at ff_hot became 53.8 degrees and
15.4 dB over all codes and cases (bench local on the schematic), and the bench core, now at the new typical Io of
303 nA, gave 24.71, 23.84 and 22.87 dB at tt, ss_cold and ff_hot on the extracted core (`make layout-signoff`).
