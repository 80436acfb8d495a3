# DAC output legs: reference noise into the core

Once Iin,dc was taken from the trimmed Io, the noise bench gave 45.92 dB at tt, 45.59 dB at ss_cold and 46.38 dB
at ff_hot against the 50 dB of dr (bench noise, `signoff sim signoff/saptrel.toml noise --corner X`, extracted
core, codes 14, 25 and 4). The output noise from 100 Hz to 10 kHz was 794, 927 and 667 uV rms, and the reference
and the DAC held 57.6 % and 27.8 % of it at ss_cold. The ten largest devices at ss_cold were all upstream of the
DAC's output mirror: xptat.xm1 (11.9 %), xdac.xru (10.1 %), xdac.xfu (4.5 %), xdac.xpm and xdac.xpd (2.9 % each),
xdac.xb4u (2.5 %) and four units of xptat.xp2 (1.9 % each).

Cause: the transconductor takes its Io through a 30 Hz gate filter, while the eight output legs that sink Io from
the core's nodes shared the unfiltered gate of the mirror diode. The noise of Iref and of the binary array then
moved the core's bias sinks against Iin,dc, and the core passes that difference to vout through its whole band.

Fix: the legs' cascode and segment gates take nsum through 50 MOhm of res_high_po (w = 0.35 um, l = 50000) onto
ten nfet_01v8 capacitors of 60/20 with the gate on the filtered line and the channel and body on vss. The line sits
0.23, 0.27 and 0.35 V above threshold at ss_cold, tt and ff_hot, where each unit holds 8.7 pF within 0.4 %
(operating points of the schematic at code 26), so the filter has 87 pF and its corner is near 37 Hz at tt. The bench noise at ff_hot then gave 53.09 dB (same command, run in a copy of the project with
only this change). The start-up bench's earlier window, 24 to 30 ms, saw vout move by 58 mV at tt before
this change (bench start), so the macro had not settled there either. A probe transient of the start-up
deck at tt (0 to 100 ms, schematic, with the filter) shows vout within 1 mV of its final level from about 45 ms on,
as the filters of the DAC, the transconductor and the core settle in turn. With the larger bias fold of
gain-sigma-fold-mirrors.md, the same probe at ss_cold shows vout within 1 mV from about 75 ms on, and the bench now
measures its settled figures between 89 and 100 ms.
