# Core stopband floor

The response of the whole schematic comes back up above about 30 kHz and sits near -23 dB out to a few hundred
kHz at every process (doc/response.png, `python3 scripts/response.py`, 27 C, 1.8 V, code 16), before the output
amplifier's Rf Cf pole takes it down. The follower's 7.3 pF network was suspected, but the floor stays with any
follower that is stable at its present current.

C1 works through the follower's output impedance Zout at n, so the filter sees C1 in series with Zout. Linearized
with C1 removed, the two loops give Iout = Iin with no filtering at all, so every frequency at which Zout is not
small against 1/(2 pi f C1) lets the response rise toward 0 dB. Probe runs of the whole macro at tt, code 16, with a
behavioural stand-in for the transconductor, showed the size of the effect (schematic, probe decks only).

| Follower in the probe | 32 kHz | 100 kHz | 300 kHz |
|---|---|---|---|
| ideal voltage source at n, copy of its current into o | -23.9 dB | -60.8 dB | -70.3 dB |
| as above with 5 kOhm in series | -24.9 dB | -46.9 dB | -59.8 dB |
| as above with 20 kOhm in series | -28.4 dB | -36.6 dB | -50.0 dB |
| transistor follower, no network (oscillates in transient) | -24.7 dB | -41.0 dB | -39.7 dB |
| transistor follower, 20 pF and 120 kOhm at dn | -23.9 dB | -19.7 dB | -34.5 dB |

A falling stopband needs Zout of about 5 kOhm or less up to a few hundred kHz. The follower runs at Iout, where
1/gm is about 125 kOhm and the pole at n (C1 reaching x and the loop devices' gate capacitance) lies near
50 kHz, so the loop cannot be closed fast enough for that. It would need roughly ten times the follower's current,
which the power budget does not hold. Grounded capacitors of 2C at x and at o give the same state equations with no
follower, and in the same probe fall as steeply as the ideal follower, but they double the capacitor area and
replace the floating C1 and C2 of the specified technique, so that is a change of architecture. The miss is open.

With the final follower network (20 pF and 96 kOhm at dn, 40 pF at k, and the sink at 40/2), the whole schematic at
the trimmed codes and each corner's own temperature and supply gives a notch near 25 kHz and a highest point above
32 kHz of -22.2 dB at 55 kHz at tt, -22.5 dB at 52 kHz at ss_cold and -22.5 dB at 55 kHz at ff_hot
(`python3 scripts/response.py`, doc/response.png). The floor is unchanged in kind, and the miss stays open.
