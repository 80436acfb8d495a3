# Model cutoff against the transistors

The model's fc missed the transistors' by about 30 % when C was taken as the MIM array plus the loop devices'
gate capacitance. Three versions were run against the whole macro by .ac at 27 C and 1.8 V (schematic blocks, tt),
and the third was then run by the bench model at every corner with the extracted core.

| Version | C of the states | Transconductor pole | fc error, codes 0 / 16 / 31 |
|---|---|---|---|
| 1 | C1 + one unit's gate capacitance (81.7 pF), the same for both states | none | +32.4 / +30.2 / +29.1 % |
| 2 | Cx and Co from the core's response at Io(16), the same at every code | 41.6 kHz at every code | +1.9 / -1.2 / -3.7 % |
| 3 | Cx and Co from the core's response at codes 0 and 31, per neper of Io | from codes 0 and 31, as a power of Io | -1.6 / -1.1 / -1.0 % |

Cause. The core does not load its two states with C alone. Each loop device and each cascode has its body tied to
its source, so its whole gate capacitance (1.6 to 1.7 pF a unit at bias, from a one-device .ac) sits between gate
and source, and every device whose current moves carries a capacitance current. The cascodes on g2 weigh as much as
C itself (2 pF between g2 and cx moves Cx and Co by 1.9 and 2.1 pF). The follower's compensation (20 pF from dn
through 96 kOhm) charges through the follower's sink, whose Vgs follows Iout, so it takes current from M2 and lowers
Co by about 1.1 pF for each pF. Adding 2 pF at each node group in turn and reading Cx and Co from the core's response
at 4 kHz gave these weights. At tt, code 16 the core's states see Cx = 103 pF and Co = 78 pF against 80 pF of MIM,
and the core's Q is about 0.64. In version 2 the transconductor's pole was held at its code-16 value, but it moves
from 20 kHz at code 0 to 65 kHz at code 31 (about Io to the power 1.6), which tilted the error across the codes.

Fix. The bench model takes Cx and Co from the core block at Io of codes 0 and 31: the core, on ideal bias legs, is
driven by a unit AC current, and 1/H - 1 = 2 s tau_x + 2 s^2 tau_x tau_o is solved at its own cutoff. C = tau Io /
nU_T with nU_T from the loop device's slope at the same current, and code 16 lies between the two ends, so it is
predicted. The transconductor's pole is taken at codes 0, 16 and 31 from its phase at 8 kHz. The bench model printed
fc_error_pct of 1.50 % at tt, 1.73 % at ss_cold and 1.68 % at ff_hot (extracted core, each corner at its own
temperature and supply, run on commit b6e6087 in CI). The model reads 0.7 to 1.7 % low at every corner and code, the part of the error
that the blocks alone do not show.
