# DC gain mismatch: the core's pfet folds

With the fold resistors shortened and the follower's sink at 40/2, the bench gain gave a sigma of 0.317 dB at tt,
0.342 dB at ss_cold and 0.287 dB at ff_hot over its 30 fixed seeds (`signoff sim signoff/saptrel.toml gain
--corner X`, extracted core), against 0.3 dB.

To find the devices behind it, a probe deck of the whole schematic at tt, code 14, raised the delvto of one MOSFET
at a time by 1 mV and took the DC gain from .ac at 10 Hz (reltol 1e-5), for all 369 MOSFETs that carry current. Each
sensitivity, times sigma(Vt) = 3.36 mV um / sqrt(WL) for nfet_01v8 and 5.86 mV um / sqrt(WL) for pfet_01v8, gives
that device's share, and their root sum of squares came to 0.306 dB, close to the 0.317 dB of the bench. An earlier
form of the probe that took the gain from two operating points 10 mV apart gave about 0.2 dB/mV for every device,
switches included, which was the operating point's tolerance and not a sensitivity.

| Device | Role | Sensitivity | Share of the variance |
|---|---|---|---|
| xcore.xmpb0 | input of the bias fold, 40/4 | -0.44 dB/mV | 44.3 % |
| xcore.xmpx0 to xmpx3 | Ix fold, 40/4 each | 0.15 dB/mV | 5.0 to 5.3 % each |
| xcore.xmpb1 to xmpb3 | bias fold copies into h2 and h3, 40/4 | 0.15 dB/mV | 4.8 to 5.3 % each |
| xgm.xmfold_a, xgm.xmout_a | transconductor's output fold, 40/8 | 0.15 dB/mV | 2.5 % each |
| each of the 14 loop units and copies | 150/3 | 0.21 dB/mV | 1.1 to 1.2 % each |

The bias fold sources the Io of mo1 (through md2 and h2) and the 2 Io of mo2 (through md3 and h3), so its mirror
ratio against the DAC's output legs enters both loops. xmpb0 alone moves all its copies at once. No device of the
follower, and no switch or cascode, holds more than 0.3 %.

Fix: the bias fold's devices are 80/8 (four times the area at the same W/L, so the same Vsg), and the Ix fold's are
80/4 (twice the area, with a slightly lower Vsg). The bias fold's gates sit behind its 47 Hz filter, so their
capacitance costs nothing. The Ix fold's gate capacitance doubles on pxg, a node of the signal path. The same probe
then gave 0.206 dB at tt. The drawn core grew from 433,820 um2 to 488,640 um2 and passed DRC and LVS.
