* saptrel_tia large-signal response, 1 kHz current into inn
* ==============================================================================
* tia_tran.sp  --  saptrel_tia output amplitude and THD at 1 kHz
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/saptrel_tia.spice

.param supply = 1.8
.temp 27

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd    vdd     0      {supply}
Vref   vcmsrc  0      0.9
Rcm    vcmsrc  vcm    10k
Iref   vdd     ibias  100n

* ------------------------------------------------------------------------------
* Core output and replica models
* ------------------------------------------------------------------------------
* core sink: 200 nA DC plus the signal, with its output impedance
Icore  inn     0      dc 200n sin(200n 100n 1k)
Ccore  inn     0      2p
Rcore  inn     vcmsrc 50Meg
Irep   0       idc    200n
Crep   idc     0      2p

* ------------------------------------------------------------------------------
* Device under test and ADC load
* ------------------------------------------------------------------------------
Xtia   vdd 0 inn idc vcm ibias out out saptrel_tia
Cadc   out     0      5p

.options reltol=1e-5 abstol=1e-14 vntol=1e-7
.control
set num_threads=1

* full scale (100 nA), then 125 nA for a 0.25 V swing
foreach amplitude 100n 125n
  alter @icore[sin] = [ 200n $amplitude 1k ]
  tran 0.5u 5m 0 0.5u
  meas tran out_max max v(out) from=4m to=5m
  meas tran out_min min v(out) from=4m to=5m
  let out_amp = (out_max - out_min)/2
  print out_amp
  fourier 1k v(out)
end
.endc

.end
