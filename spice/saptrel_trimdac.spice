* ------------------------------------------------------------------------------
* saptrel_trimdac.spice  Five-bit trim DAC with eight Io sinks
* ------------------------------------------------------------------------------

.subckt saptrel_trimdac vdd vss iref trim4 trim3 trim2 trim1 trim0
+ io1 io2 io3 io4 io5 io6 io7 io8 iop

* ==============================================================================
* Trim pin buffers
* ==============================================================================
* Each pin drives one inverter only. sel<k> routes bit k to the sum,
* dump<k> routes it to vdd. The l=2.5 inverters keep the off-device
* leakage in the pA range, where l=0.15 leaked 34 nA each at ff 70 C.

* trim4
XIN4   dump4  trim4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum W, l=2.5 for pA leakage at ff_hot
XIP4   dump4  trim4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XJN4   sel4   dump4  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; second inverter, as XIN4
XJP4   sel4   dump4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4

* trim3
XIN3   dump3  trim3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XIP3   dump3  trim3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XJN3   sel3   dump3  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XJP3   sel3   dump3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4

* trim2
XIN2   dump2  trim2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XIP2   dump2  trim2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XJN2   sel2   dump2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XJP2   sel2   dump2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4

* trim1
XIN1   dump1  trim1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XIP1   dump1  trim1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XJN1   sel1   dump1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XJP1   sel1   dump1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4

* trim0
XIN0   dump0  trim0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XIP0   dump0  trim0  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XJN0   sel0   dump0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4
XJP0   sel0   dump0  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2.5  nf=1 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XIN4

* ==============================================================================
* Binary array, 3.5 nA units at tt
* ==============================================================================
* Unit w=1.5 l=10 under a w=6 l=1.2 cascode, both gated by iref. The 33x
* wider cascode sets the unit drain near UT*ln(34), so the reference
* diode and every array cell see the same drain voltage.
* 89 units take Iref, one LSB is 2 units and the fixed part 58 units, so
* Io/Iref = (58 + 2*code)/89, within 0.3 % of 0.65 + 0.7*code/31.
* The array and the turn-around keep m. Their errors scale Io at every
* code alike or move single steps, and the production trim absorbs both.

* reference diode
XRU    rdrain iref   vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=10   nf=1 m=89  ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 89 units of 15 um2 take Iref in weak inversion
XRK    iref   iref   rdrain vss  sky130_fd_pr__nfet_01v8 w=6    l=1.2  nf=1 m=89  ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 33x the unit's W/L parks its drain at UT ln(34)

* fixed part
XFU    fdrain iref   vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=10   nf=1 m=58  ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 58 units, the fixed 0.65 of Io
XFK    isum   iref   fdrain vss  sky130_fd_pr__nfet_01v8 w=6    l=1.2  nf=1 m=58  ad=1.74 as=1.74 pd=12.58 ps=12.58  ; cascode as XRK

* bit 4
XB4U   bd4    iref   vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=10   nf=1 m=32  ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 32 units, bit 4
XB4K   bk4    iref   bd4    vss  sky130_fd_pr__nfet_01v8 w=6    l=1.2  nf=1 m=32  ad=1.74 as=1.74 pd=12.58 ps=12.58  ; cascode as XRK
XB4S   isum   sel4   bk4    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  nf=1 m=1   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; steering switch, gate at vdd, drop of millivolts
XB4D   vdd    dump4  bk4    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  nf=1 m=1   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; dump switch as XB4S

* bit 3
XB3U   bd3    iref   vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=10   nf=1 m=16  ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 16 units, bit 3
XB3K   bk3    iref   bd3    vss  sky130_fd_pr__nfet_01v8 w=6    l=1.2  nf=1 m=16  ad=1.74 as=1.74 pd=12.58 ps=12.58  ; cascode as XRK
XB3S   isum   sel3   bk3    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  nf=1 m=1   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; as XB4S
XB3D   vdd    dump3  bk3    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  nf=1 m=1   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; as XB4S

* bit 2
XB2U   bd2    iref   vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=10   nf=1 m=8   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 8 units, bit 2
XB2K   bk2    iref   bd2    vss  sky130_fd_pr__nfet_01v8 w=6    l=1.2  nf=1 m=8   ad=1.74 as=1.74 pd=12.58 ps=12.58  ; cascode as XRK
XB2S   isum   sel2   bk2    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  nf=1 m=1   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; as XB4S
XB2D   vdd    dump2  bk2    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  nf=1 m=1   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; as XB4S

* bit 1
XB1U   bd1    iref   vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=10   nf=1 m=4   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 4 units, bit 1
XB1K   bk1    iref   bd1    vss  sky130_fd_pr__nfet_01v8 w=6    l=1.2  nf=1 m=4   ad=1.74 as=1.74 pd=12.58 ps=12.58  ; cascode as XRK
XB1S   isum   sel1   bk1    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  nf=1 m=1   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; as XB4S
XB1D   vdd    dump1  bk1    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  nf=1 m=1   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; as XB4S

* bit 0
XB0U   bd0    iref   vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=10   nf=1 m=2   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 2 units, one LSB
XB0K   bk0    iref   bd0    vss  sky130_fd_pr__nfet_01v8 w=6    l=1.2  nf=1 m=2   ad=1.74 as=1.74 pd=12.58 ps=12.58  ; cascode as XRK
XB0S   isum   sel0   bk0    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  nf=1 m=1   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; as XB4S
XB0D   vdd    dump0  bk0    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.6  nf=1 m=1   ad=0.435 as=0.435 pd=3.58 ps=3.58  ; as XB4S

* ==============================================================================
* Io turn-around, self-cascoded pfet pair
* ==============================================================================
* 20 units of w=4 l=8 under w=20 l=1, at most 27 nA per unit (code 31, ff_hot)
XPD    pdiode isum   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=8    nf=1 m=20  ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 20 units of 4/8, long L for output resistance
XPDC   isum   isum   pdiode vdd  sky130_fd_pr__pfet_01v8 w=20   l=1    nf=1 m=20  ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 40x the W/L of XPD parks its drain 0.15 V below vdd
XPM    pcopy  isum   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=8    nf=1 m=20  ad=1.16 as=1.16 pd=8.58 ps=8.58  ; copy of XPD
XPMC   nsum   isum   pcopy  vdd  sky130_fd_pr__pfet_01v8 w=20   l=1    nf=1 m=20  ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XPDC

* Io sourced to the transconductor's bias
* Its ratio error scales Iin,dc at every code alike, which the trim absorbs,
* so these copies keep m.
XPG    pgate  isum   vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=8    nf=1 m=20  ad=1.16 as=1.16 pd=8.58 ps=8.58  ; copy of XPD
XPGC   iop    isum   pgate  vdd  sky130_fd_pr__pfet_01v8 w=20   l=1    nf=1 m=20  ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XPDC

* ==============================================================================
* Strong-inversion output mirror
* ==============================================================================
* Every leg is four w=3.5 l=17 segments in series (l=68, 238 um2, Vov
* about 0.24 V at 314 nA) under a w=12 l=2 cascode. The cascodes share
* the diode gate, which leaves about 0.2 V across each stack, so the
* ports hold Io down to 0.3 V without a separate bias branch.

* diode
XNDC   nsum   nsum   ndm    vss  sky130_fd_pr__nfet_01v8 w=12   l=2    nf=1 m=1   ad=3.48 as=3.48 pd=24.58 ps=24.58  ; its Vgs leaves about 0.2 V across the segments
XND0   ndm    nsum   nds0   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; four 3.5/17 segments in series, 238 um2, Vov about 0.24 V at Io(16)
XND1   nds0   nsum   nds1   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XND2   nds1   nsum   nds2   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XND3   nds2   nsum   vss    vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0

* output gate filter
* The legs take the diode's gate through a filter near 37 Hz, so the noise of
* the reference, the binary array and the turn-around reaches the core's Io
* copies only below the band. The gate sits 0.23 to 0.35 V above threshold
* at the corners, where each nfet capacitor holds 8.7 pF within 0.4 %. The
* macro settles within about 80 ms after power-up.
XRfilter  nsum   nfilt  vss  sky130_fd_pr__res_high_po w=0.35 l=50000  ; 50 MOhm, narrow for the least poly area
XCfilter1 vss    nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=60   l=20   nf=1 m=1   ad=17.4 as=17.4 pd=120.58 ps=120.58  ; 10 units of 60/20, 87 pF in strong inversion
XCfilter2 vss    nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=60   l=20   nf=1 m=1   ad=17.4 as=17.4 pd=120.58 ps=120.58  ; as XCfilter1
XCfilter3 vss    nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=60   l=20   nf=1 m=1   ad=17.4 as=17.4 pd=120.58 ps=120.58  ; as XCfilter1
XCfilter4 vss    nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=60   l=20   nf=1 m=1   ad=17.4 as=17.4 pd=120.58 ps=120.58  ; as XCfilter1
XCfilter5 vss    nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=60   l=20   nf=1 m=1   ad=17.4 as=17.4 pd=120.58 ps=120.58  ; as XCfilter1
XCfilter6 vss    nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=60   l=20   nf=1 m=1   ad=17.4 as=17.4 pd=120.58 ps=120.58  ; as XCfilter1
XCfilter7 vss    nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=60   l=20   nf=1 m=1   ad=17.4 as=17.4 pd=120.58 ps=120.58  ; as XCfilter1
XCfilter8 vss    nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=60   l=20   nf=1 m=1   ad=17.4 as=17.4 pd=120.58 ps=120.58  ; as XCfilter1
XCfilter9 vss    nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=60   l=20   nf=1 m=1   ad=17.4 as=17.4 pd=120.58 ps=120.58  ; as XCfilter1
XCfilter10 vss    nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=60   l=20   nf=1 m=1   ad=17.4 as=17.4 pd=120.58 ps=120.58  ; as XCfilter1

* io1
XO1C   io1    nfilt  o1m    vss  sky130_fd_pr__nfet_01v8 w=12   l=2    nf=1 m=1   ad=3.48 as=3.48 pd=24.58 ps=24.58  ; as XNDC
XO10   o1m    nfilt  o1s0   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO11   o1s0   nfilt  o1s1   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO12   o1s1   nfilt  o1s2   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO13   o1s2   nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0

* io2
XO2C   io2    nfilt  o2m    vss  sky130_fd_pr__nfet_01v8 w=12   l=2    nf=1 m=1   ad=3.48 as=3.48 pd=24.58 ps=24.58  ; as XNDC
XO20   o2m    nfilt  o2s0   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO21   o2s0   nfilt  o2s1   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO22   o2s1   nfilt  o2s2   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO23   o2s2   nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0

* io3
XO3C   io3    nfilt  o3m    vss  sky130_fd_pr__nfet_01v8 w=12   l=2    nf=1 m=1   ad=3.48 as=3.48 pd=24.58 ps=24.58  ; as XNDC
XO30   o3m    nfilt  o3s0   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO31   o3s0   nfilt  o3s1   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO32   o3s1   nfilt  o3s2   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO33   o3s2   nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0

* io4
XO4C   io4    nfilt  o4m    vss  sky130_fd_pr__nfet_01v8 w=12   l=2    nf=1 m=1   ad=3.48 as=3.48 pd=24.58 ps=24.58  ; as XNDC
XO40   o4m    nfilt  o4s0   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO41   o4s0   nfilt  o4s1   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO42   o4s1   nfilt  o4s2   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO43   o4s2   nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0

* io5
XO5C   io5    nfilt  o5m    vss  sky130_fd_pr__nfet_01v8 w=12   l=2    nf=1 m=1   ad=3.48 as=3.48 pd=24.58 ps=24.58  ; as XNDC
XO50   o5m    nfilt  o5s0   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO51   o5s0   nfilt  o5s1   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO52   o5s1   nfilt  o5s2   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO53   o5s2   nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0

* io6
XO6C   io6    nfilt  o6m    vss  sky130_fd_pr__nfet_01v8 w=12   l=2    nf=1 m=1   ad=3.48 as=3.48 pd=24.58 ps=24.58  ; as XNDC
XO60   o6m    nfilt  o6s0   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO61   o6s0   nfilt  o6s1   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO62   o6s1   nfilt  o6s2   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO63   o6s2   nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0

* io7
XO7C   io7    nfilt  o7m    vss  sky130_fd_pr__nfet_01v8 w=12   l=2    nf=1 m=1   ad=3.48 as=3.48 pd=24.58 ps=24.58  ; as XNDC
XO70   o7m    nfilt  o7s0   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO71   o7s0   nfilt  o7s1   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO72   o7s1   nfilt  o7s2   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO73   o7s2   nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0

* io8
XO8C   io8    nfilt  o8m    vss  sky130_fd_pr__nfet_01v8 w=12   l=2    nf=1 m=1   ad=3.48 as=3.48 pd=24.58 ps=24.58  ; as XNDC
XO80   o8m    nfilt  o8s0   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO81   o8s0   nfilt  o8s1   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO82   o8s1   nfilt  o8s2   vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0
XO83   o8s2   nfilt  vss    vss  sky130_fd_pr__nfet_01v8 w=3.5  l=17   nf=1 m=1   ad=1.015 as=1.015 pd=7.58 ps=7.58  ; segment as XND0

.ends saptrel_trimdac
