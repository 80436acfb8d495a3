* ------------------------------------------------------------------------------
* saptrel_ptat.spice  Weak-inversion beta-multiplier PTAT reference
* ------------------------------------------------------------------------------

.subckt saptrel_ptat vdd vss iref ibias_tia

* ==============================================================================
* Loop, K = 8, about 100 nA a branch
* ==============================================================================

* Every loop nfet sits in its own deep n-well with its body on its source, so
* the branch current is n UT ln(8) / R without body effect.

* diode side
XM1     vn    vn    vss   vss   sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; unit of the ratio, 16 squares keep it deep in weak inversion
XK1     vc    vc    vn    vn    sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58    ; as XK2, so that a2 lands on vn

* degenerated side
XM2_0   a2    vn    sr    sr    sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; 8 units of XM1 set K = 8
XM2_1   a2    vn    sr    sr    sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2_2   a2    vn    sr    sr    sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2_3   a2    vn    sr    sr    sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2_4   a2    vn    sr    sr    sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2_5   a2    vn    sr    sr    sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2_6   a2    vn    sr    sr    sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2_7   a2    vn    sr    sr    sky130_fd_pr__nfet_01v8 w=48 l=3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XK2     vp    vc    a2    a2    sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58    ; wide and short for headroom at ss_cold

* XK1 and XK2 hold the drain of XM2 at v(vn). Without them the loop follows
* the supply through the output conductance of XM2 in weak inversion.

* 795 kOhm of 0.69 um high-po, folded in eight
XR1     sr    r1    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; 306 squares a fold, 100 nA at n UT ln(8)
XR2     r1    r2    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR3     r2    r3    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR4     r3    r4    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR5     r4    r5    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR6     r5    r6    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR7     r6    r7    vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1
XR8     r7    vss   vss   sky130_fd_pr__res_high_po w=0.69 l=211  ; as XR1

* ==============================================================================
* pfet mirror, 10 nA self-cascoded units
* ==============================================================================

* Each unit is a 4/8 source device under a 20/1 cascode on the same gate. The
* 40 times wider cascode parks the drain of the source device about 0.15 V
* below vdd, which keeps it saturated without a bias line of its own.

* loop pair
XP1_0   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 units carry the 100 nA branch, long for output resistance
XP1_1   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_2   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_3   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_4   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_5   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_6   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_7   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_8   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_9   p1    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1C_0  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 40 times the W/L of XP1
XP1C_1  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C_2  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C_3  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C_4  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C_5  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C_6  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C_7  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C_8  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C_9  vc    vp    p1    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2_0   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; as XP1, for a 1:1 loop mirror
XP2_1   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_2   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_3   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_4   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_5   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_6   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_7   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_8   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_9   p2    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2C_0  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XP1C
XP2C_1  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C_2  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C_3  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C_4  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C_5  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C_6  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C_7  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C_8  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C_9  vp    vp    p2    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* iref
XP3_0   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 31 units, 310 nA centres the trim range
XP3_1   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_2   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_3   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_4   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_5   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_6   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_7   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_8   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_9   p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_10  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_11  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_12  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_13  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_14  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_15  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_16  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_17  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_18  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_19  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_20  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_21  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_22  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_23  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_24  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_25  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_26  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_27  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_28  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_29  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_30  p3    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3C_0  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XP1C
XP3C_1  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_2  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_3  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_4  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_5  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_6  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_7  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_8  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_9  iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_10 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_11 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_12 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_13 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_14 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_15 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_16 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_17 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_18 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_19 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_20 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_21 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_22 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_23 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_24 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_25 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_26 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_27 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_28 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_29 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C_30 iref  vp    p3    vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ibias_tia
XP5_0   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 units, 100 nA
XP5_1   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_2   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_3   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_4   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_5   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_6   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_7   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_8   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5_9   p5    vp    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5C_0  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XP1C
XP5C_1  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5C_2  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5C_3  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5C_4  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5C_5  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5C_6  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5C_7  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5C_8  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5C_9  ibias_tia vp  p5  vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ==============================================================================
* Start-up
* ==============================================================================

* XS1 injects into vn while vstart is low. Once the loop runs, XS2 charges
* XCS to vdd and the branch then carries no current. The node is held only
* by XCS, so a supply dip too short to discharge it will not restart a dead
* loop.
XS1     vn    vstart vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; narrow and long, injects at most about 20 nA
XS2     vstart vp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XS1, a few nA charge XCS once the mirror runs
XCS     vstart vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 0.5 pF, several times the gate of XS1, holds vstart low as vdd rises

.ends saptrel_ptat
