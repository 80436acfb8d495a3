* power: supply power with a full-scale 1 kHz input at the reset code 16
.include "application.sp"

.tran 2u 4m 0 2u
.meas tran supply_a avg i(vsup) from=2m to=4m
.meas tran power_uw param='abs(supply_a)*vdd*1e6'
.end
