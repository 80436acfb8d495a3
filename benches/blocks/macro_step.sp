* macro_step: a small input step at rest, whole macro at code 16
* ------------------------------------------------------------------------------
* macro_step.sp  Rest and small-step response of the macro
* ------------------------------------------------------------------------------

.include ../../spice/saptrel.spice

vsup   vdd    0      {vdd}
vcms   cms    0      0.9
rcm    cms    vcm    1k
vins   ins    0      pwl(0 0.9 1m 0.9 1.001m 0.905)
rin    ins    vin    1k
vt4    st4    0      {vdd}
rt4    st4    trim4  1k
rt3    0      trim3  1k
rt2    0      trim2  1k
rt1    0      trim1  1k
rt0    0      trim0  1k
xdut   vdd 0 vin vcm trim4 trim3 trim2 trim1 trim0 vout saptrel
cload  vout   0      5p

.control
set num_threads=1
save v(vout) v(vin) v(xdut.ya) v(xdut.dn)
tran 0.2u 3m 0 0.2u

* at rest, then after the step has settled
meas tran rest_max max v(vout) from=0.5m to=1m
meas tran rest_min min v(vout) from=0.5m to=1m
meas tran end_max  max v(vout) from=2.5m to=3m
meas tran end_min  min v(vout) from=2.5m to=3m
meas tran ya_max   max v(xdut.ya) from=2.5m to=3m
meas tran ya_min   min v(xdut.ya) from=2.5m to=3m
meas tran before   avg v(vout) from=0.5m to=1m
meas tran after    avg v(vout) from=2.5m to=3m
let rest_pp_mv = 1000*(rest_max - rest_min)
let settled_pp_mv = 1000*(end_max - end_min)
let ya_pp_mv = 1000*(ya_max - ya_min)
let step_mv = 1000*(after - before)
print rest_pp_mv settled_pp_mv ya_pp_mv step_mv
wrdata macro_step.txt v(vout) v(xdut.ya) v(xdut.dn)
.endc

.end
