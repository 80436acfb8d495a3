gm_loop: local loop gain of saptrel_gm
* ==========================================================================
* gm_loop.sp   local loop gain of saptrel_gm
* ==========================================================================
* The loop of the vin side is cut at the level-shift gate (node xa) in a
* copy of the block written by sed, and a Tian probe (voltage run, then
* current run) gives the exact return ratio with both loop ends loaded.

.control
set num_threads=1

* --------------------------------------------------------------------------
* Open copy of the block
* --------------------------------------------------------------------------
shell cp $inputdir/../../spice/saptrel_gm.spice gm_loop_open.spice
shell sed -i -e "/^.subckt/s/iin idc/iin idc xa probe/" -e "s/saptrel_gm$/saptrel_gm_open/" -e "/^.subckt/s/saptrel_gm /saptrel_gm_open /" -e "/^XM1A /s/ xa / probe /" gm_loop_open.spice

* --------------------------------------------------------------------------
* Testbench
* --------------------------------------------------------------------------
* circbyline lowercases every line, so the model library is reached through
* a lowercase link made in the run folder.
shell ln -sfn /opt/pdk/sky130A/libs.tech/combined sky130_models
circbyline gm_loop open circuit
circbyline .lib sky130_models/sky130.lib.spice tt
circbyline .include gm_loop_open.spice
circbyline .temp 27
circbyline Vdd   vdd   0     1.8
circbyline Vcm   vcm   0     0.9
circbyline Vin   vsig  0     0.9
circbyline Rin   vsig  vin   1k
circbyline Ibias 0     ibias 100n
circbyline Vcore iin   0     0.5
circbyline Vsum  idc   0     0.9
circbyline X1    vdd 0 vin vcm ibias iin idc xa probe saptrel_gm_open
circbyline Vprobe xa probe dc 0 ac 1
circbyline Iprobe 0 probe dc 0 ac 0
circbyline .end

* --------------------------------------------------------------------------
* Rest and both full-scale extremes
* --------------------------------------------------------------------------
foreach level 0.9 0.7 1.1
  alter Vin dc = $level

  * voltage injection
  alter Vprobe ac = 1
  alter Iprobe ac = 0
  ac dec 50 1 100meg
  let vforward = v(xa)
  let vreturn  = v(probe)
  set voltage_run = $curplot

  * current injection
  alter Vprobe ac = 0
  alter Iprobe ac = 1
  ac dec 50 1 100meg
  let iforward = -i(Vprobe)
  let tv = -{$voltage_run}.vreturn / {$voltage_run}.vforward
  let ti = (1 - iforward) / iforward
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)

  echo vin = $level V
  meas ac dc_gain_db find loop_db at=10
  meas ac ugf_hz when loop_db=0
  meas ac phase_at_ugf find loop_phase when loop_db=0
  meas ac f180_hz when loop_phase=-180
  meas ac db_at_f180 find loop_db when loop_phase=-180
  let pm_deg = 180 + phase_at_ugf
  let gm_db = -db_at_f180
  print pm_deg gm_db
end
.endc

.end
