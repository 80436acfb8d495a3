Saptrel translinear core
========================

1 Design
--------

The core realizes the state equations 2 C nU_T dIout/dt = Io (Ix - 2 Iout) and C nU_T dIx/dt = Io (Iin - Iout)
with the capacitance currents of A Generalized Class of Dynamic Translinear Circuits, Section III:
IC1 = C nU_T (dIx/Ix + dIout/Iout) and IC2 = C nU_T (dIx/Ix - dIout/Iout). Every loop device is an nfet_01v8 in
weak inversion with its body tied to its source in a deep n-well, so Vgs = nU_T ln(I/Is) for each.

The two state currents are set by the gate voltages of two grounded-source devices: Vx = nU_T ln(Ix/Is) on Mx and
Vo = nU_T ln(Iout/Is) on Mout. C2 is placed between x and o, so its current is IC2 exactly. C1 is placed between x and
a node n held at k - Vgs(Iout) by a flipped follower (mn carries a copy of Iout), so its current is IC1.

M3 drives x from its source, and x is loaded by a fixed 3 Io sink and by the diode mo1 (Io). KCL at x then gives
I(M3) = 2 Io + IC1 + IC2. M2 drives o from its source. IC2 enters o from C2, and the copy msc of the follower's sink
draws Iout + IC1 from o, while a pfet copy of Iout returns the Iout part. KCL at o gives
I(M2) = 2 Io + IC1 - IC2.

2 Loops
-------

The loops are listed below with their orientation (up is gate above source along the path from vss).

=========  =====================================  =====================================
Loop       Up (clockwise)                         Down (counter-clockwise)
=========  =====================================  =====================================
1          Mx (Ix), mo1 (Io)                      M2 (2 Io + IC1 - IC2), Mout (Iout)
2          M5 (Iin - Iout + Ix), mo2 (2 Io)       M3 (2 Io + IC1 + IC2), Mx (Ix)
=========  =====================================  =====================================

Loop 1 gives Iout (2 Io + IC1 - IC2) = Io Ix. Loop 2 gives Ix (2 Io + IC1 + IC2) = 2 Io (Iin - Iout + Ix), and its
product with loop 1 is the third-order loop Iout (2 Io + IC1 - IC2)(2 Io + IC1 + IC2) = 2 Io^2 (Iin - Iout + Ix).
Both loops have stacked pairs (Mx with mo1, M5 with mo2) rather than strictly alternating junctions, because the
capacitance currents are taken at the source nodes of M2 and M3. With bodies tied to sources the stacking adds no
body effect. Devices of 2 Io are two repeated units of the 150/3 unit, so each loop holds as many units on each side.

The current of M5 is formed at node t (port iin): the transconductor sources Iin, a pfet copy of Ix adds Ix, an
nfet copy of Iout removes Iout, and the 2 Io of mo2 is taken out again by a 2 Io sink.

3 Device currents
-----------------

The currents at rest and at the full-scale peak (modulation 0.5, Ix peaking near 3 Iin,dc) are given below, in units
of Io with Iin,dc = Io. The peaks are the architecture's estimates and are not yet taken from a simulation.

=========  =========  ================
Device     At rest    Full-scale peak
=========  =========  ================
Mx         2          3
Mout       1          1.5
mo1        1          1
M2         2          3
M5         2          3.1
mo2        2          2
M3         2          3.1
mn         1          1.5
=========  =========  ================

4 Drain voltages
----------------

Drain-induced barrier lowering moves a weak-inversion current by about 15 % a volt, so every loop device works at
Vds = Vgs. The diodes do so by construction. Mx, Mout and the Iout copies have cascodes at the density of mo1 whose
gate is g2, one Io diode above x, so their drains sit on x. M2 and M3 have cascodes driven from level-shift diodes
md2 and md3 stacked above mo1 and mo2, so their drains sit on g2 and g3.
