* ------------------------------------------------------------------------------
* start.sp  Reference start-up after a slow supply ramp
* ------------------------------------------------------------------------------

.include ../spice/saptrel.spice

.param ramp   = 10m
.param forced = 0

* ==============================================================================
* Supply, common mode and trim pins
* ==============================================================================

* The first run ramps every source from 0 V. The forced run starts them at
* their final values, from an operating point that holds the loop gates live.
vsup   vdd   0      pwl(0 {forced*vdd} {ramp} {vdd})
vcms   cms   0      pwl(0 {forced*0.9} {ramp} 0.9)
rcm    cms   vcm    1k
rin    cms   vin    1k

* code 16
vt4    st4   0      pwl(0 {forced*vdd} {ramp} {vdd})
rt4    st4   trim4  1k
rt3    0     trim3  1k
rt2    0     trim2  1k
rt1    0     trim1  1k
rt0    0     trim0  1k

* ==============================================================================
* Macro and sampling load
* ==============================================================================

xdut   vdd   0      vin vcm trim4 trim3 trim2 trim1 trim0 vout saptrel
cload  vout  0      5p

* Gate levels of the live reference loop, near its operating point at every
* corner. They are 0 V in the ramp run, as is every other node.
.ic v(xdut.xmacro.xptat.vn)={forced*0.4} v(xdut.xmacro.xptat.vc)={forced*0.8} v(xdut.xmacro.xptat.vp)={forced*(vdd-0.9)}

.control
set num_threads=1
set strict_errorhandling

* ramp run, every node from 0 V
save v(xdut.xmacro.xptat.sr) v(vout)
tran 20u 100m uic
meas tran ramp_sr      find v(xdut.xmacro.xptat.sr) at=30m
meas tran ramp_sr_25ms find v(xdut.xmacro.xptat.sr) at=25m

* the whole macro settled after the ramp
* The bias filters of the DAC, the transconductor and the core settle in
* turn, and at ss_cold vout comes within 1 mV of its final level about 75 ms
* after the start of the ramp.
meas tran vout_early avg v(vout) from=89m to=90m
meas tran vout_late  avg v(vout) from=99m to=100m
meas tran vout_max   max v(vout) from=99m to=100m
meas tran vout_min   min v(vout) from=99m to=100m
let macro_drift_mv = 1000*abs(vout_late - vout_early)
let macro_ripple_mv = 1000*(vout_max - vout_min)
let macro_offset_mv = 1000*(vout_late - 0.9)
print macro_drift_mv macro_ripple_mv macro_offset_mv
set ramp_sr = "$&ramp_sr"
set ramp_sr_25ms = "$&ramp_sr_25ms"

* forced run
alterparam forced = 1
reset
save v(xdut.xmacro.xptat.sr)
tran 20u 20m
meas tran live_sr find v(xdut.xmacro.xptat.sr) at=20m

* The drop across the degeneration resistor stands for the reference current.
* The forced run counts as live with at least 30 mV there, 40 % of the lowest
* live drop (ss_cold), where a dead loop leaks well under 1 mV.
let ramp_drift_pct = 100*($ramp_sr - $ramp_sr_25ms)/$ramp_sr
print ramp_drift_pct
if live_sr > 0.03
  let ratio = $ramp_sr/live_sr
  echo "ref_ratio = $&ratio"
else
  echo "forced run not live, ref_ratio withheld"
end
.endc

.end
