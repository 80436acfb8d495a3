* ------------------------------------------------------------------------------
* core.sp  Two half-scale tones through the core at its typical Io
* ------------------------------------------------------------------------------

.include ../spice/saptrel_core.spice

.param io    = 314n
.param iindc = io
.param tone  = '0.25*iindc'

* ==============================================================================
* Supply and bias legs
* ==============================================================================

* The DAC's output legs are sinks: three Io from iox, two from ioo and from
* iin, one from iob.
vsup   vdd   0     {vdd}
ibx    iox   0     {3*io}
ibo    ioo   0     {2*io}
ibi    iin   0     {2*io}
ibb    iob   0     {io}

* input current, its DC part and one half-scale tone at each frequency from 1 ms
iin1   vdd   iin   dc {iindc} sin({iindc} {tone} 1k 1m)
iin32  vdd   iin   dc 0 sin(0 {tone} 32k 1m)

* output held at 0.9 V, as the output amplifier's virtual ground holds it
vout   hold  0     0.9
rout   hold  iout  100

* ==============================================================================
* Core
* ==============================================================================

xcore  vdd   0     iin   iox   ioo   iob   iout  dn    dn    saptrel_core

* ==============================================================================
* Tones in the output current
* ==============================================================================

* Two whole periods of 1 kHz from 2 ms, after the filter has settled.
.tran 0.5u 4m 0 0.5u

.control
set strict_errorhandling
run
let out = i(vout)
let s1  = out*sin(2*pi*1e3*time)
let c1  = out*cos(2*pi*1e3*time)
let s32 = out*sin(2*pi*32e3*time)
let c32 = out*cos(2*pi*32e3*time)
meas tran is1  integ s1  from=2m to=4m
meas tran ic1  integ c1  from=2m to=4m
meas tran is32 integ s32 from=2m to=4m
meas tran ic32 integ c32 from=2m to=4m
let rejection = 20*log10(sqrt(is1^2 + ic1^2)/sqrt(is32^2 + ic32^2))
echo "rejection_db = $&rejection"
.endc

.end
