gm_thd: harmonic distortion of saptrel_gm
* ==========================================================================
* gm_thd.sp   harmonic distortion of saptrel_gm
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/saptrel_gm.spice

.param supply = 1.8
.temp 27
.options reltol=1e-5 abstol=1e-15 vntol=1e-7

* --------------------------------------------------------------------------
* Supplies, bias and signal
* --------------------------------------------------------------------------
Vdd   vdd   0     {supply}
Vcm   vcm   0     0.9
Vin   vsig  0     dc 0.9 sin(0.9 0.2 1k)
Rin   vsig  vin   1k
Ibias 0     ibias 100n
Vcore iin   0     0.5
Vsum  idc   0     0.9

X1    vdd 0 vin vcm ibias iin idc saptrel_gm

.control
set num_threads=1
set specwindow=none

* amplitude 0.2 V (full scale) then 0.32 V (80 % modulation)
foreach amplitude 0.2 0.32
  alter @Vin[sin] = [ 0.9 $amplitude 1k ]
  tran 0.25u 4m 2m 0.25u
  fourier 1k i(Vcore)
  linearize i(Vcore)
  fft i(Vcore)
  let magnitude = mag(i(Vcore))
  let harmonics = 0
  let h = 2
  while h < 11
    let harmonics = harmonics + magnitude[2*h]^2
    let h = h + 1
  end
  let thd_pct = 100 * sqrt(harmonics) / magnitude[2]
  echo amplitude $amplitude V
  print thd_pct
  let iin_amplitude = 2 * magnitude[2] / length(magnitude)
  print iin_amplitude
end
.endc

.end
