# Core drain-voltage error

The first core had its output devices and cascode-free loop devices with drains at the supply, while the diodes sat
at Vds = Vgs. Drain-induced barrier lowering in nfet_01v8 moves the current by about 15 % a volt in weak inversion, so
the DC gain came out at +5 dB and the response peaked by 1.4 dB. Every loop device now works at Vds = Vgs: the
state devices and the Iout copies have cascodes whose gate sits one Io diode above the Ix gate node, and M2 and M3
have cascodes driven from a level-shift diode above their own gate diode. DC gain is then -0.1 dB.
