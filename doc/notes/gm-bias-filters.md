# Transconductor bias and replica filters

In .noise at ss_cold the transconductor's bias diode gave 3.4 % of the output noise power, because the gate line of
the tails and follower sinks carried the diode's noise, and that of the reference and the DAC behind it, straight
into Iin. The replica's gate filter used a 20,000 um2 nfet whose gate was at vdd and whose channel sat one pfet Vsg
lower with its body at vss. At ff_hot that device is near its threshold, so its capacitance and the filter's
corner moved with the corner.

The tail and sink gates are now fed through 125 MOhm of res_high_po (w = 0.35 um) onto 20 units of 30 um MIM
(about 36 pF). The line sits about 0.5 V above vss, too low for a MOS capacitor in strong inversion, so MIM is the
only capacitor there that holds its value. The replica's filter is 50 MOhm of res_high_po onto ten nfet_01v8 units
of 60/20 with the gate on vdd and the channel and body on gf, in an isolated p-well. Without body bias the channel
is 0.47 to 0.49 V above threshold at every corner (about 9 pF a unit). The pbias and pcas lines are not filtered,
since their devices add about 0.3 % of the output noise power between them.

The poles below are from .ac on the whole schematic at code 16, by a probe deck that injects a small current into
ibgm, and then into yc. They include the gate load of the mirrors. The bias filter alone with its MIM would sit at
about 45 Hz at ff_hot, where res_high_po and MIM are both at their low ends.

| Corner | Bias filter | Replica filter |
|---|---|---|
| tt | 30.8 Hz | 34.4 Hz |
| ss_cold | 25.4 Hz | 31.4 Hz |
| ff_hot | 38.5 Hz | 38.6 Hz |

The block now holds 18,000 um2 of MIM and 16,100 um2 of MOS capacitors (12,000 um2 in the replica filter, 4,100 um2
for the loop compensation), and about 61,000 um2 of drawn res_high_po body (0.35 um wide) in the two filter
resistors. The dynamic-range bench at ss_cold, run outside the sign-off from the project's own bench code with the
same header and the same other blocks, gave 471.9 uV rms and 51.79 dB with the old transconductor and 454.1 uV rms
and 52.26 dB with the new one (schematic). The transconductor's share of the output noise power fell from 11.4 %
to 10.0 %. The tail under the input device now leads in the block with 4.5 %, and the two filter resistors add
0.9 % and 0.5 % of their own thermal noise.
