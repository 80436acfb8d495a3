* gain: DC gain of the whole macro at the reset code 16
.include "application.sp"

.ac dec 5 10 100
.meas ac gain_db find vdb(vout) at=10
.end
