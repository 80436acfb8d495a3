* ------------------------------------------------------------------------------
* saptrel_core.spice  Dynamic translinear Butterworth core
* ------------------------------------------------------------------------------

.subckt saptrel_core vdd vss iin iox ioo iob iout

* ==============================================================================
* Translinear loops
* ==============================================================================

* state devices
Xmx1    cx    iox   vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; 2 units carry Ix = 2 Io, W/L 50 keeps IC near 0.02
Xmx2    cx    iox   vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xmout   co    ioo   vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; 1 unit carries Iout = Io

* loop 1: Mx Mo1 up, M2 Mout down
Xmo1    g2    g2    iox   iox   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; diode at Io, Vds = Vgs
Xmd2    h2    h2    g2    g2    sky130_fd_pr__nfet_01v8 w=300 l=3 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58  ; level shift for the M2 cascode, double width saves 20 mV of headroom
Xm2a    c2    g2    ioo   ioo   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; 2 units for 2 Io, as Mx, so loop 1 holds 3 units a side
Xm2b    c2    g2    ioo   ioo   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xmc2a   vdd   h2    c2    c2    sky130_fd_pr__nfet_01v8 w=300 l=3 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58  ; cascode at the density of md2 holds M2 drain at g2
Xmc2b   vdd   h2    c2    c2    sky130_fd_pr__nfet_01v8 w=300 l=3 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58

* loop 2: M5 Mo2 up, M3 Mx down
Xm5a    iin   iin   vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; diode at I5 = Iin - Iout + Ix
Xm5b    iin   iin   vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xmo2a   g3    g3    iin   iin   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; diode at 2 Io
Xmo2b   g3    g3    iin   iin   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xmd3a   h3    h3    g3    g3    sky130_fd_pr__nfet_01v8 w=300 l=3 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58  ; level shift for the M3 cascode
Xmd3b   h3    h3    g3    g3    sky130_fd_pr__nfet_01v8 w=300 l=3 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58
Xm3a    c3    g3    iox   iox   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; 2 units for 2 Io, as Mx, so loop 2 holds 4 units a side
Xm3b    c3    g3    iox   iox   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xmc3a   vdd   h3    c3    c3    sky130_fd_pr__nfet_01v8 w=300 l=3 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58  ; holds M3 drain at g3
Xmc3b   vdd   h3    c3    c3    sky130_fd_pr__nfet_01v8 w=300 l=3 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58

* state device cascodes
* Gate g2 sits one Io diode above iox, so at the density of mo1 the cascode source
* lands on iox and every loop device works at Vds = Vgs. Drain-induced shifts then
* cancel around both loops.
Xmcx1   dx    g2    cx    cx    sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; density of mo1, so the drain of Mx lands on iox
Xmcx2   dx    g2    cx    cx    sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xmco    dout  g2    co    co    sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; as mcx1, drain of Mout lands on iox
* Iout copies: output, I5 node, C1 bottom
Xmq1    cq1   ioo   vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; output copy
Xmcq1   iout  g2    cq1   cq1   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; as mcx1, keeps the copy at the Vds of Mout
Xmq2    cq2   ioo   vss   vss   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; removes Iout from the I5 node
Xmcq2   iin   g2    cq2   cq2   sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; as mcx1
* ==============================================================================
* Capacitor definitions
* ==============================================================================

* iox is the Ix gate node x, ioo the Iout gate node o and iin the I5 node t.
* C2 spans x and o, so IC2 = C d(Vx - Vo)/dt. C1 spans x and n, where n sits
* at k - Vgs(Iout), so IC1 = C d(Vx + Vo)/dt. M3 supplies both at x.
XC1_00  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 44 units of 1.82 pF
XC1_01  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_02  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_03  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_04  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_05  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_06  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_07  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_08  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_09  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_10  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_11  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_12  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_13  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_14  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_15  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_16  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_17  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_18  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_19  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_20  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_21  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_22  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_23  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_24  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_25  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_26  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_27  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_28  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_29  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_30  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_31  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_32  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_33  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_34  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_35  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_36  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_37  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_38  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_39  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_40  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_41  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_42  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_43  n     iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_00  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_01  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_02  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_03  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_04  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_05  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_06  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_07  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_08  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_09  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_10  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_11  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_12  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_13  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_14  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_15  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_16  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_17  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_18  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_19  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_20  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_21  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_22  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_23  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_24  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_25  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_26  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_27  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_28  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_29  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_30  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_31  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_32  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_33  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_34  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_35  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_36  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_37  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_38  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_39  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_40  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_41  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_42  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_43  ioo   iox   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* flipped follower holding n at k - Vgs(Iout)
Xmn     dn    k     n     n     sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; carries the Iout copy
Xms     n     dn    vss   vss   sky130_fd_pr__nfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; sinks Iout + IC1
Xmsc    cs    dn    vss   vss   sky130_fd_pr__nfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; copy draws Iout + IC1 from o, which adds IC1 to M2
Xmcs    ioo   k     cs    cs    sky130_fd_pr__nfet_01v8 w=150 l=3 nf=1 ad=43.5 as=43.5 pd=300.58 ps=300.58  ; at the density of mn its source sits on n, matching ms
Xmk     k     k     vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sets k about 0.2 V above n
* The follower loop rings with the gate load of ms and mn unless dn is slowed.
* The series resistor puts a zero near the crossover to keep IC1 tracking to 32 kHz.
XCF_0   dn    fz    sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 4 units, 7.3 pF
XCF_1   dn    fz    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF_2   dn    fz    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF_3   dn    fz    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRF     fz    vss   vss   sky130_fd_pr__res_high_po w=0.69 l=250  ; 120 kOhm

* ==============================================================================
* Folds
* ==============================================================================

* Each pfet mirror is a low-voltage cascode that biases itself through a poly
* resistor, so every output sits about 0.2 V below its input diode level.

* bias: io4 in, Io to h2, 2 Io to h3, Io to k
Xmpb0   pb0   pbg   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; unit 40/4 per Io
Xmpbc0  pbg   iob   pb0   pb0   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 40/1 cascode, short since only its Vsd matters
XRB     pbg   iob   vss   sky130_fd_pr__res_high_po w=0.69 l=1760  ; 0.2 V at Io sets the input Vsd
Xmpb1   pb1   pbg   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpbc1  h2    iob   pb1   pb1   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpb2   pb2   pbg   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpbc2  h3    iob   pb2   pb2   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpb3   pb3   pbg   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpbc3  h3    iob   pb3   pb3   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpb4   pb4   pbg   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpbc4  k     iob   pb4   pb4   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Iout: mout in, Iout to dn and to o
Xmpo0   po0   pog   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; unit 40/4 per Io, moderate inversion for matching
Xmpoc0  pog   dout  po0   po0   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; cascode gate at the resistor bottom
XRO     pog   dout  vss   sky130_fd_pr__res_high_po w=0.69 l=1760  ; 0.2 V at Io
* the cascode gates take the bottom of the resistor, where mout pulls
Xmpo1   po1   pog   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpoc1  dn    dout  po1   po1   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpo2   po2   pog   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpoc2  ioo   dout  po2   po2   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Ix: mx in, Ix to t
Xmpx0   px0   pxg   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 2 units for 2 Io  ; 2 units for Ix = 2 Io
Xmpx1   px0   pxg   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpxc0  pxg   dx    px0   px0   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; cascode gate at the resistor bottom
Xmpxc1  pxg   dx    px0   px0   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRX     pxg   dx    vss   sky130_fd_pr__res_high_po w=0.69 l=880  ; 0.2 V at 2 Io
Xmpx2   px2   pxg   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpx3   px2   pxg   vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpxc2  iin   dx    px2   px2   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmpxc3  iin   dx    px2   px2   sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58


.ends saptrel_core
