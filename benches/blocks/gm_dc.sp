gm_dc: DC transfer of saptrel_gm
* ==========================================================================
* gm_dc.sp   DC transfer of saptrel_gm
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/saptrel_gm.spice

.param supply = 1.8
.temp 27

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
Vdd   vdd   0     {supply}
Vcm   vcm   0     0.9
Vin   vsig  0     0.9
Rin   vsig  vin   1k
Ibias 0     ibias 100n

* translinear core node and summing node
Vcore iin   0     0.5
Vsum  idc   0     0.9

X1    vdd 0 vin vcm ibias iin idc saptrel_gm

.control
set num_threads=1

* vin from vcm-0.3 to vcm+0.3
dc Vin 0.6 1.2 0.005
let iin = i(Vcore)
let idc = i(Vsum)
let gm  = deriv(iin)
meas dc gm_vcm   find gm  at=0.9
meas dc iin_vcm  find iin at=0.9
meas dc iin_neg  find iin at=0.7
meas dc iin_pos  find iin at=1.1
meas dc idc      find idc at=0.9
let gm_fs = (iin_pos - iin_neg) / 0.4
print gm_fs
let supply_current = -i(Vdd)
meas dc isupply  find supply_current at=0.9
wrdata gm_dc.txt iin idc gm
.endc

.end
