saptrel_ptat operating point
* ==========================================================================
* ptat_op.sp
* PTAT reference currents into diode loads
* ==========================================================================
* Corner lines: tt 1.8 V 27 C as written. For ss_cold use section ss,
* supply 1.62 and temperature 0; for ff_hot use ff, 1.98 and 70. The
* res/cap corners stay typical in these sections.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27

.include ../../spice/saptrel_ptat.spice

* --------------------------------------------------------------------------
* supply and reference
* --------------------------------------------------------------------------
Vdd  vdd 0 {supply}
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
set wr_singlescale
set wr_vecnames

* operating point
op
let isupply = -i(Vdd)
let iown = isupply - i(Viref) - i(Vgm) - i(Vtia)
echo "op: iref ibias_gm ibias_tia own_supply (A), v(diref)"
print i(Viref) i(Vgm) i(Vtia) iown v(diref)

* supply sweep at the set temperature
dc Vdd 1.62 1.98 0.06
print i(Viref) i(Vgm) i(Vtia)

* temperature sweep at the set supply
dc temp 0 70 10
let kelvin = "temp-sweep" + 273.15
let iref_per_kelvin = i(Viref) / kelvin
print i(Viref) i(Vgm) i(Vtia) iref_per_kelvin
.endc

.end
