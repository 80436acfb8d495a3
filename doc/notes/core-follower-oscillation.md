# Core follower oscillation

The flipped follower that holds the bottom plate of C1 at k - Vgs(Iout) oscillated at 10 to 20 kHz in transient,
both at full scale and with a 1 % input, while the .ac response at rest looked clean (0 dB passband, 8.1 kHz cutoff).
The loop closes through the gate load of the two sink devices at dn and the source of mn, and nothing set a dominant
pole. A 10.9 pF capacitor with 80 kOhm from dn to ground stopped it but slowed the follower, so the two-tone
rejection of the core alone at half scale fell to 21 dB. 7.3 pF with 120 kOhm keeps it stable and gives 25.9 dB.
A loop bench of this follower at rest and at both full-scale extremes is still to be written.
