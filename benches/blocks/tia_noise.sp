* saptrel_tia output noise, 100 Hz to 10 kHz
* ==============================================================================
* tia_noise.sp  --  saptrel_tia output and input-referred noise
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/saptrel_tia.spice

.param supply = 1.8
.temp 27

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Rcm and Rcore are made noiseless so that only the amplifier and Rf count.
Vdd    vdd     0      {supply}
Vref   vcmsrc  0      0.9
Rcm    vcmsrc  vcm    10k noisy=0
Iref   vdd     ibias  100n

* ------------------------------------------------------------------------------
* Core output and replica models
* ------------------------------------------------------------------------------
Icore  inn     0      dc 200n ac 1
Ccore  inn     0      2p
Rcore  inn     vcmsrc 50Meg noisy=0
Irep   0       idc    200n
Crep   idc     0      2p

* ------------------------------------------------------------------------------
* Device under test and ADC load
* ------------------------------------------------------------------------------
Xtia   vdd 0 inn idc vcm ibias out out saptrel_tia
Cadc   out     0      5p

.control
set num_threads=1

* KLU gives wrong .noise results, so the default sparse solver is kept
noise v(out) icore dec 50 100 10k

setplot noise1
let out_density = onoise_spectrum
let density_100hz = out_density[0]
let density_1khz  = out_density[50]
let density_10khz = out_density[100]
print density_100hz density_1khz density_10khz

setplot noise2
let full_scale_rms = 100n*2Meg/sqrt(2)
let dynamic_range_db = 20*log10(full_scale_rms/onoise_total)
print onoise_total inoise_total dynamic_range_db
.endc

.end
