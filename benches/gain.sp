* gain: DC gain of the whole macro at the reset code 16
.include "application.sp"

* Batch ngspice saves nothing for a .meas on vdb(), and then aborts with a
* misleading "too many iterations" message. Save the node itself.
.save v(vout)

.ac dec 5 10 100
.meas ac gain_db find vdb(vout) at=10
.end
