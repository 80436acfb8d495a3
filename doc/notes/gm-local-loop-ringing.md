# Transconductor local loops ringing in the macro

Each side of the transconductor holds its input device at Io/8 through a loop of the follower, the fold source and
the input device's source. In the macro the signal side rang near 200 kHz, and opened at ya and ga with the blocks
around it, every one of the three loops (signal side a, reference side b, DC replica c) showed a negative phase
margin at tt, code 16, with a crossover of 0.43 to 0.93 MHz. The compensation was 0.8 pF with 1.9 MOhm from x to s.
Through that capacitor x follows s at high frequency, so it closes a second loop through the follower and the fold
that bypasses the input device, with a gain of about gm(fold) times the impedance at s, and that loop has no
dominant pole. A larger capacitor to s raised the crossover further.

The capacitor now goes from x to vss: four nfet_01v8 units of 16/16 on sides a and b (about 7.9 pF) and eight on
the replica, whose follower runs at Io/8. The gate sits at 1.1 V or more at every corner, so the channel stays
inverted. The crossover scales with Io, as the follower's pole does, so the margins hold over the code.

The margins below come from a probe deck outside the sign-off that instantiates the blocks as the top level does
(wire loads, 5 pF on vout), opens one pair yX, gX at a time with a voltage probe and a current probe, and combines
the two .ac runs as the output amplifier's loop bench does. Trim pins are driven through 1 kOhm, full scale is
0.5 Iin,dc / Gm with Gm from two operating points 10 mV apart, and every figure is from the schematic. The table
gives the worst case of rest and both full-scale extremes for each loop.

| Corner | Code | Full scale | Loop a | Loop b | Loop c |
|---|---|---|---|---|---|
| tt | 0 | 135 mV | 74.2 deg, 20.2 dB | 80.7 deg, 21.8 dB | 66.9 deg, 27.9 dB |
| tt | 31 | 272 mV | 67.3 deg, 18.6 dB | 75.0 deg, 20.0 dB | 64.9 deg, 26.9 dB |
| ss_cold | 0 | 122 mV | 73.2 deg, 19.6 dB | 79.7 deg, 21.4 dB | 65.0 deg, 27.6 dB |
| ss_cold | 31 | 246 mV | 66.0 deg, 18.0 dB | 73.9 deg, 19.6 dB | 62.8 deg, 26.7 dB |
| ff_hot | 0 | 156 mV | 75.2 deg, 20.8 dB | 81.6 deg, 22.2 dB | 68.6 deg, 28.0 dB |
| ff_hot | 31 | 315 mV | 68.5 deg, 19.3 dB | 76.1 deg, 20.5 dB | 66.8 deg, 27.0 dB |

A 5 mV input step through 1 kOhm with a 1 us edge, on the whole macro at tt code 16, ss_cold and ff_hot codes 0
and 31, settles ya and yb in about 10 us without overshoot, and nothing above 100 kHz is left after the step
(under 0.1 uV rms on ya, yb and yc). None of these figures comes from the sign-off's bench local.
