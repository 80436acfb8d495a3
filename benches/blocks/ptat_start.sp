saptrel_ptat supply ramp start-up
* ==========================================================================
* ptat_start.sp
* PTAT start-up on a slow supply ramp
* ==========================================================================
* Every node starts at 0 V (uic), so the zero-current state of the loop is
* reachable. The dead-loop check runs this same deck against a copy of the
* block with the start-up group (XS1, XS2, XCS) deleted.
* Corner lines: tt 1.8 V 27 C as written, ss 1.62 0 and ff 1.98 70 for the
* other corners.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27

.include ../../spice/saptrel_ptat.spice

* --------------------------------------------------------------------------
* 10 ms supply ramp
* --------------------------------------------------------------------------
Vdd  vdd 0 PWL(0 0 10m {supply} 14m {supply})
XDUT vdd 0 iref ibias_gm ibias_tia saptrel_ptat

* --------------------------------------------------------------------------
* diode loads with current probes
* --------------------------------------------------------------------------
Viref  iref  diref 0
Vgm    ibias_gm  dgm  0
Vtia   ibias_tia dtia 0
XLREF  diref diref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLGM   dgm   dgm   0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLTIA  dtia  dtia  0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
tran 10u 14m uic
let iown = -i(Vdd) - i(Viref) - i(Vgm) - i(Vtia)
meas tran iref_end   find i(Viref) at=14m
meas tran gm_end     find i(Vgm)   at=14m
meas tran tia_end    find i(Vtia)  at=14m
meas tran own_end    find iown     at=14m
meas tran vstart_end find v(xdut.vstart) at=14m
meas tran iref_peak  max  i(Viref)
meas tran t_live     when i(Viref)=189n rise=1
.endc

.end
