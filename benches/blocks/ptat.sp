* ptat: reference currents into diode loads
* ------------------------------------------------------------------------------
* ptat.sp  Reference output currents
* ------------------------------------------------------------------------------

.include ../../spice/saptrel_ptat.spice

vsup   vdd    0      {vdd}
xdut   vdd    0      iref ibtia saptrel_ptat

* loads as in the macro: the DAC's reference diode and the amplifier's bias diode
vref   iref   dref   0
vtia   ibtia  dtia   0
xlref  dref   dref   0  0  sky130_fd_pr__nfet_01v8 w=6 l=1.2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xltia  dtia   dtia   0  0  sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let iref_na  = i(vref)*1e9
let ibtia_na = i(vtia)*1e9
let supply_na = -i(vsup)*1e9
print iref_na ibtia_na supply_na
.endc

.end
