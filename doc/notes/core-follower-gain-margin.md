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

## After the fold resistors were shortened

Once the fold resistors were shortened (core-fold-resistor-headroom.md) and the reference was set to 31 units, the
nfet cascodes no longer clip the positive full-scale extreme, and the follower carries its whole 1.5 Iin,dc there.
Loop 4 of the bench local at ff_hot, code 31, then fell to 30.2 degrees and 6.6 dB at that extreme (case 1), with a
crossover of 582 kHz. The table holds probe runs on the schematic: loop 4 alone at ff_hot, cases 1 and 4 at codes 0
and 31 (worst given), and the bench core at ff_hot, each with one change to the follower's network.

| XRF | XCF | XCK | ms, msc | loop 4, code 0 | loop 4, code 31 | core at ff_hot |
|---|---|---|---|---|---|---|
| 144 kOhm | 20 pF | 20 pF | 40/4 | 58.0 deg, 14.6 dB | 30.2 deg, 6.6 dB | 24.19 dB |
| 96 kOhm | 20 pF | 20 pF | 40/4 | 55.3 deg, 19.6 dB | 48.9 deg, 10.9 dB | not run |
| 72 kOhm | 20 pF | 20 pF | 40/4 | 48.1 deg, 23.2 dB | 57.1 deg, 14.1 dB | not run |
| 72 kOhm | 40 pF | 20 pF | 40/4 | 64.9 deg, 25.2 dB | 67.3 deg, 14.7 dB | 14.85 dB (extracted) |
| 144 kOhm | 20 pF | 40 pF | 40/4 | 61.0 deg, 19.7 dB | 34.9 deg, 9.0 dB | 23.67 dB |
| 144 kOhm | 20 pF | 60 pF | 40/4 | 62.1 deg, 23.4 dB | 36.5 deg, 10.2 dB | 23.41 dB |
| 120 kOhm | 20 pF | 40 pF | 40/4 | 62.2 deg, 24.2 dB | 43.4 deg, 11.3 dB | 22.83 dB |
| 96 kOhm | 20 pF | 40 pF | 40/4 | 57.1 deg, 28.2 dB | 52.8 deg, 14.4 dB | 22.03 dB |
| 144 kOhm | 20 pF | 40 pF | 20/2 | 69.1 deg, 28.1 dB | 50.2 deg, 20.8 dB | 24.71 dB |
| 120 kOhm | 20 pF | 40 pF | 20/2 | 67.7 deg, 29.8 dB | 57.2 deg, 22.3 dB | 23.79 dB |
| 120 kOhm | 20 pF | 40 pF | 20/4 | 65.6 deg, 28.6 dB | 51.5 deg, 21.7 dB | 23.21 dB |
| 120 kOhm | 20 pF | 40 pF | 40/2 | 66.1 deg, 28.8 dB | 51.1 deg, 22.2 dB | 23.73 dB |

A larger XCF keeps the phase but carries the swing of dn into the follower and costs most of the rejection. The
second pole of the loop is the gate load of ms and msc on dn against XRF, so halving their area at the same W/L
gains as much as a smaller XRF, without its cost in rejection. The sink pair stays at 40/2 rather than 20/2 for
its matching. The core now has XRF = 96 kOhm (l = 200), XCF = 20 pF, XCK = 40 pF (22 units) and ms, msc at 40/2.
The bench local on the extracted core then gave 53.96 degrees and 19.06 dB at ff_hot as its worst case, 56.29
degrees and 18.42 dB at tt and 58.47 degrees and 17.80 dB at ss_cold, and the bench core gave 22.59 dB at ff_hot
(extracted, `make layout-signoff`).
