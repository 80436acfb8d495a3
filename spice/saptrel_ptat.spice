* ------------------------------------------------------------------------------
* saptrel_ptat.spice  Weak-inversion beta-multiplier PTAT reference
* ------------------------------------------------------------------------------

.subckt saptrel_ptat vdd vss iref ibias_gm ibias_tia

* ==============================================================================
* Loop, K = 8, about 100 nA a branch
* ==============================================================================

* Every loop nfet sits in its own deep n-well with its body on its source, so
* the branch current is n UT ln(8) / R without body effect.

* diode side
XM1   vn    vn    vss   vss   sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 m=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; unit of the ratio, 16 squares keep it deep in weak inversion
XK1   vc    vc    vn    vn    sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 m=1 ad=6.96 as=6.96 pd=48.58 ps=48.58    ; as XK2, so that a2 lands on vn

* degenerated side
XM2   a2    vn    sr    sr    sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 m=8 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; 8 units of XM1 set K = 8
XK2   vp    vc    a2    a2    sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 m=1 ad=6.96 as=6.96 pd=48.58 ps=48.58    ; wide and short for headroom at ss_cold

* XK1 and XK2 hold the drain of XM2 at v(vn). Without them the loop follows
* the supply through the output conductance of XM2 in weak inversion.

* 795 kOhm of 0.69 um high-po, folded in eight
XR1   sr    r1    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; 306 squares a fold, 100 nA at n UT ln(8)
XR2   r1    r2    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR3   r2    r3    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR4   r3    r4    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR5   r4    r5    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR6   r5    r6    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR7   r6    r7    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR8   r7    vss   vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1

* ==============================================================================
* pfet mirror, 10 nA self-cascoded units
* ==============================================================================

* Each unit is a 4/8 source device under a 20/1 cascode on the same gate. The
* 40 times wider cascode parks the drain of the source device about 0.15 V
* below vdd, which keeps it saturated without a bias line of its own.

* loop pair
XP1   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 10 units carry the 100 nA branch, long for output resistance
XP1C  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; 40 times the W/L of XP1
XP2   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; as XP1, for a 1:1 loop mirror
XP2C  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; as XP1C

* iref
XP3   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 28 units, 280 nA puts typical near code 14
XP3C  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 m=28 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; as XP1C

* ibias_gm
XP4   p4    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 10 units, 100 nA
XP4C  ibias_gm  vp  p4  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; as XP1C

* ibias_tia
XP5   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 10 units, 100 nA
XP5C  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; as XP1C

* ==============================================================================
* Start-up
* ==============================================================================

* XS1 injects into vn while vstart is low. Once the loop runs, XS2 charges
* XCS to vdd and the branch then carries no current. The node is held only
* by XCS, so a supply dip too short to discharge it will not restart a dead
* loop.
XS1   vn    vstart vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; narrow and long, injects at most about 20 nA
XS2   vstart vp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XS1, a few nA charge XCS once the mirror runs
XCS   vstart vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.5 pF, several times the gate of XS1, holds vstart low as vdd rises

.ends saptrel_ptat
