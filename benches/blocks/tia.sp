* tia: output amplifier with a full-scale current into the 5 pF load
* ------------------------------------------------------------------------------
* tia.sp  Output amplifier swing and settling
* ------------------------------------------------------------------------------

.include ../../spice/saptrel_tia.spice

vsup   vdd    0      {vdd}
vcm    vcm    0      0.9
ibias  vdd    ibias  100n

* Iout less Idc at the largest full scale, 0.5 of 380 nA, with the core's
* output resistance returned to vcm
iin    inn    0      dc 0 sin(0 190n 1k)
rcore  inn    vcm    50Meg

xdut   vdd 0 inn vcm ibias out out saptrel_tia
cload  out    0      5p

.control
set num_threads=1
tran 2u 4m 0 2u
meas tran out_max max v(out) from=2m to=4m
meas tran out_min min v(out) from=2m to=4m
let swing_v = (out_max - out_min)/2
let gain_mohm = swing_v/190n/1e6
print swing_v gain_mohm
.endc

.end
