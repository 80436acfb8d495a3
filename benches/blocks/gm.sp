* gm: transconductor DC transfer into the core's input level
* ------------------------------------------------------------------------------
* gm.sp  Transconductor transfer and full scale
* ------------------------------------------------------------------------------

.include ../../spice/saptrel_gm.spice

vsup   vdd    0      {vdd}
vcm    vcm    0      0.9
vins   ins    0      0.9
rin    ins    vin    1k
ibias  vdd    ibias  283n

* outputs held at the core's input level and the amplifier's virtual ground
vout   iin    0      0.4
vrep   idc    0      0.9

xdut   vdd 0 vin vcm ibias iin idc ya ya yb yb yc yc saptrel_gm

.control
set num_threads=1
dc vins 0.5 1.3 0.005
let iin  = i(vout)
let slope = deriv(iin)
meas dc iin_dc_na    find iin at=0.9
meas dc gm_us        find slope at=0.9
let iin_dc_na = iin_dc_na*1e9
let gm_us = gm_us*1e6
let full_scale_v = 0.5*iin_dc_na/gm_us/1000

* Linearity: the current at +-full scale against the straight line.
let at_high = 0.9 + full_scale_v
let at_low  = 0.9 - full_scale_v
meas dc iin_high find iin at=$&at_high
meas dc iin_low  find iin at=$&at_low
let linearity_pct = 100*abs((iin_high - iin_low)/(2*full_scale_v*gm_us*1e-6) - 1)
print iin_dc_na gm_us full_scale_v linearity_pct
.endc

.end
