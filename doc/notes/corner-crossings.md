# Block benches at the corners and the crossings

Each deck of benches/blocks was run once at the three sign-off corners and at four crossings of them, by
`make blocks` (scripts/blocks.py, schematic of every block, the kit from PDK_ROOT with the sign-off's .spiceinit
lines). The crossings are ss transistors at 70 C, ff transistors at 0 C and 1.62 V, and at 27 C and 1.8 V ss
transistors with low resistors and capacitors and ff transistors with high ones. Every deck ran and printed its
figures at every corner. The table gives the whole macro's cutoff at codes 0, 16 and 31 (deck macro_fc, .ac at the
corner's own temperature and supply), which is what the trim range must cover.

| Corner | fc at code 0 | fc at code 16 | fc at code 31 | Passband at 100 Hz | 8.0 kHz inside the range |
|---|---|---|---|---|---|
| tt | 5.40 kHz | 8.39 kHz | 11.13 kHz | +0.25 dB | yes |
| ss_cold | 4.36 kHz | 6.73 kHz | 8.80 kHz | +0.22 dB | yes |
| ff_hot | 6.86 kHz | 10.67 kHz | 14.18 kHz | +0.12 dB | yes |
| ss, 70 C, 1.62 V | 4.25 kHz | 6.59 kHz | 8.74 kHz | +0.20 dB | yes |
| ff, 0 C, 1.62 V | 6.99 kHz | 10.87 kHz | 14.30 kHz | +0.21 dB | yes |
| ss, low R and C | 7.16 kHz | 11.16 kHz | 14.83 kHz | +0.24 dB | yes |
| ff, high R and C | 4.21 kHz | 6.53 kHz | 8.66 kHz | +0.27 dB | yes |

The resistor and capacitor corners move fc more than the transistors do, since fc follows Io over C n U_T and Io
follows the reference's poly resistor. The tightest cases are ff transistors with high R and C (8.66 kHz at code
31) and ss with low R and C (7.16 kHz at code 0), both inside the range. The production trim runs at 27 C and 1.8 V,
so the crossings at 0 C and 70 C show coverage with margin rather than a trim point.

The deck macro_step applies a 5 mV step at rest at code 16. Before the step vout moved by 0.0003 mV peak to peak
or less at every corner and crossing, the transconductor's loop node ya by 0.0001 mV or less, and the step gave
5.07 to 5.10 mV at vout after settling, so no local loop rings at rest. The other decks (reference, DAC,
transconductor and output amplifier alone) gave the figures below at their worst corner.

| Deck | Figure | Worst corner | Value |
|---|---|---|---|
| ptat | iref | ss_cold / ff_hot | 254.6 nA / 400.6 nA (309.9 nA at tt) |
| trimdac | Io span from code 0 to 31 | every corner | 2.067 to 2.068 |
| gm | linearity error over full scale | ss_cold | 0.130 % |
| tia | output swing | ss, low R and C | 0.239 V |
