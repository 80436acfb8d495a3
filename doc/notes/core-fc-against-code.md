# Core cutoff against trim code

fc was measured as the -3 dB point of vout/vin from 100 Hz by .ac of the whole schematic at 27 C and 1.8 V, with each
process's own resistor and capacitor corner (tt typical, ss with both high, ff with both low). The runs were probe
decks of the macro with trim pins driven through 1 kOhm, made after the follower got its compensation of 20 pF and
120 kOhm, and after the transconductor's DC part was taken from the trimmed Io.

| Process | Code 0 | Code 8 | Code 16 | Code 24 | Code 31 | fc(31) / fc(0) |
|---|---|---|---|---|---|---|
| tt | 4.88 kHz | 6.24 kHz | 7.59 kHz | 8.89 kHz | 9.93 kHz | 2.04 |
| ss | 3.91 kHz | 5.00 kHz | 6.08 kHz | 7.12 kHz | 7.93 kHz | 2.03 |
| ff | 6.29 kHz | 8.06 kHz | 9.81 kHz | 11.51 kHz | 12.86 kHz | 2.05 |

The span is 2.0 or more at every process, so fc now follows the code. The range is not centred. At ss only code 31
comes near 8.0 kHz, and the att bench's search, run from the project's bench code on the schematic, ends on code 31
there with a ratio of -3.07 dB. The follower's compensation draws its current from dn and lowers fc by about 11 % at
every code (code 31 at ss gave 8.90 kHz with the earlier 7.3 pF network and 9.71 kHz with an ideal follower in the
same probe). Nominal Io has to rise by about 10 % to give ss its three spare codes.

The drift bench, run the same way, gave 17.9 % at ss_cold (code 31), 2.1 % at ff_hot (code 8) and 0 % at tt, against
12 %. The earlier core gives 22.1 % in the same probe at ss, code 31, so the miss does not come from the new
compensation. It follows the fold headroom at ss_cold and code 31 (doc/headroom.rst), which is still open.
