* ==========================================================================
* saptrel_ptat.spice
* Weak-inversion beta-multiplier PTAT current reference
* ==========================================================================

.subckt saptrel_ptat vdd vss iref ibias_gm ibias_tia

* --------------------------------------------------------------------------
* Core loop, K = 8, about 100 nA per branch
* --------------------------------------------------------------------------
* Every loop nfet sits in its own deep n-well with body tied to source, so
* the loop current is n*UT*ln(8)/R without body effect.

* diode side
XM1  vn   vn  vss vss sky130_fd_pr__nfet_01v8 w=48 l=3   nf=1 m=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XK1  vc   vc  vn  vn  sky130_fd_pr__nfet_01v8 w=24 l=1   nf=1 m=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* degenerated side
XM2  a2   vn  sr  sr  sky130_fd_pr__nfet_01v8 w=48 l=3   nf=1 m=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XK2  vp   vc  a2  a2  sky130_fd_pr__nfet_01v8 w=24 l=1   nf=1 m=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* XM1/XM2 at 16 squares per unit keep the inversion coefficient near 0.03
* and 0.004. XK1 and XK2 hold XM2 drain at v(vn) so the loop does not
* follow the supply through the weak-inversion output conductance of XM2.

* R = 8 x 211 um high-po, about 800 kOhm
XR1  sr   r1  vss sky130_fd_pr__res_high_po w=0.69 l=211
XR2  r1   r2  vss sky130_fd_pr__res_high_po w=0.69 l=211
XR3  r2   r3  vss sky130_fd_pr__res_high_po w=0.69 l=211
XR4  r3   r4  vss sky130_fd_pr__res_high_po w=0.69 l=211
XR5  r4   r5  vss sky130_fd_pr__res_high_po w=0.69 l=211
XR6  r5   r6  vss sky130_fd_pr__res_high_po w=0.69 l=211
XR7  r6   r7  vss sky130_fd_pr__res_high_po w=0.69 l=211
XR8  r7   vss vss sky130_fd_pr__res_high_po w=0.69 l=211

* --------------------------------------------------------------------------
* pfet mirror, 10 nA self-cascoded units
* --------------------------------------------------------------------------
* Each unit is a w=4 l=8 source device under a w=20 l=1 cascode on the
* same gate. The 40x wider cascode parks the source device drain about
* 0.15 V below vdd, which keeps it saturated without a separate bias line.

* core pair
XP1  p1   vp  vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=8   nf=1 m=10 ad=1.16 as=1.16 pd=8.58  ps=8.58
XP1C vc   vp  p1  vdd sky130_fd_pr__pfet_01v8 w=20 l=1   nf=1 m=10 ad=5.8  as=5.8  pd=40.58 ps=40.58
XP2  p2   vp  vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=8   nf=1 m=10 ad=1.16 as=1.16 pd=8.58  ps=8.58
XP2C vp   vp  p2  vdd sky130_fd_pr__pfet_01v8 w=20 l=1   nf=1 m=10 ad=5.8  as=5.8  pd=40.58 ps=40.58

* iref, 28 units puts typical near code 14
XP3  p3   vp  vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=8   nf=1 m=28 ad=1.16 as=1.16 pd=8.58  ps=8.58
XP3C iref vp  p3  vdd sky130_fd_pr__pfet_01v8 w=20 l=1   nf=1 m=28 ad=5.8  as=5.8  pd=40.58 ps=40.58

* ibias_gm, 10 units
XP4  p4   vp  vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=8   nf=1 m=10 ad=1.16 as=1.16 pd=8.58  ps=8.58
XP4C ibias_gm  vp p4 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 m=10 ad=5.8  as=5.8  pd=40.58 ps=40.58

* ibias_tia, 10 units
XP5  p5   vp  vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=8   nf=1 m=10 ad=1.16 as=1.16 pd=8.58  ps=8.58
XP5C ibias_tia vp p5 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 m=10 ad=5.8  as=5.8  pd=40.58 ps=40.58

* --------------------------------------------------------------------------
* start-up
* --------------------------------------------------------------------------
* XS1 injects into vn while vstart is low. Once the loop runs, XS2 charges
* CS to vdd and the branch then carries no current. The node is held only
* by CS, so a supply dip too short to discharge it will not restart a dead
* loop.
XS1  vn     vstart vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2  vstart vp     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS  vstart vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends saptrel_ptat
