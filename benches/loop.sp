* loop: output amplifier loop gain into the 5 pF sampling load
* ==============================================================================
* tia_loop.sp  --  saptrel_tia loop gain and stability margins
* ==============================================================================

.include ../spice/saptrel_tia.spice


* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd    vdd     0      {vdd}
Vref   vcmsrc  0      0.9
Rcm    vcmsrc  vcm    10k
Iref   vdd     ibias  100n

* ------------------------------------------------------------------------------
* Core output and replica models
* ------------------------------------------------------------------------------
* The 50 MOhm core output resistance returns to the vcm source, an AC ground,
* so that it draws no DC current from inn.
Icore  inn     0      200n
Ccore  inn     0      2p
Rcore  inn     vcmsrc 50Meg
Irep   0       idc    200n
Crep   idc     0      2p

* ------------------------------------------------------------------------------
* Device under test, ADC load and loop probe
* ------------------------------------------------------------------------------
Xtia   vdd 0 inn idc vcm ibias out fb saptrel_tia
Cadc   out     0      5p
Vprobe out     fb     dc 0 ac 1
Iprobe 0       fb     dc 0 ac 0

.control
set num_threads=1

op
print v(out) v(inn) v(xtia.tail) v(xtia.stage1) v(xtia.diode)
print -i(vdd)

* voltage injection, then current injection
ac dec 40 10 100Meg
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 100Meg

* Middlebrook combination of the two return ratios
let tv      = -ac1.v(out)/ac1.v(fb)
let ti      = -ac2.i(vprobe)/(ac2.i(vprobe) + 1)
let loop    = (tv*ti - 1)/(tv + ti + 2)
let loopdb  = db(loop)
let loopph  = cph(loop)*180/pi
let margin  = 180 + loopph
let gainmar = -loopdb

meas ac dc_gain_db find loopdb at=10
meas ac ugf_hz     when loopdb=0 fall=1
meas ac pm_deg     find margin when loopdb=0 fall=1
meas ac gm_db      find gainmar when loopph=-180 fall=1
.endc

.end
