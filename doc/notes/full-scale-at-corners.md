# Full scale at the corners

The benches main, thd and noise apply the design full scale of 0.2 V at every corner, while the specification
defines full scale as an input current amplitude of half the DC part of Iin, which moves with the corner. A probe
version of the main and thd benches took full scale from a DC sweep of the transconductor in the same session, at the
corner and trimmed code: Iin was read from the transconductor's output device at vcm and vcm +/- 20 mV, and full
scale was 0.5 Iin,dc / Gm. It was run as `signoff sim signoff/saptrel.toml main` and `thd`, on the schematic, and
is not part of the committed benches.

| Corner | Code | Iin,dc | Full scale | Figure with the measured full scale | Committed bench (0.2 V) |
|---|---|---|---|---|---|
| tt | 15 | 199.6 nA | 200.1 mV | rejection 26.21 dB | 26.1 dB |
| ss_cold | 31 | 163.1 nA | 180.7 mV | rejection 20.50 dB | 21.2 dB |
| ff_hot | 2 | 259.5 nA | 231.0 mV | thd 57.0 %, thd80 43.1 % | thd 17.7 % or less (worst at ss_cold) |

At ss_cold the smaller tones gave less rejection, not more. The output spectrum of that run holds a passband gain of
+1.4 dB, intermodulation products at 31, 33 and 6.5 kHz and a DC shift of 37 mV at vout, so the figure is set by the
ringing of the local loops and the class-A limits rather than by the filter. At ff_hot Iin,dc comes from the untrimmed
reference (259.5 nA) while the trim holds Io near 0.68 of nominal, so the core clips at the larger full scale. Both
causes belong to the repairs of the local loops and of the bias of Iin,dc against the trim, and the benches keep the
design value until then. The row stands in signoff/pending.

The benches main, thd and noise now take full scale from the transconductor at their corner and trimmed code, as
above, and Iin,dc comes from the trimmed Io (core-fc-against-code.md gives full scale against the code).
