* macro_fc: cutoff of the whole macro at codes 0, 16 and 31
* ------------------------------------------------------------------------------
* macro_fc.sp  Cutoff against the trim code
* ------------------------------------------------------------------------------

.include ../../spice/saptrel.spice

vsup   vdd    0      {vdd}
vcms   cms    0      0.9
rcm    cms    vcm    1k
vins   ins    0      dc 0.9 ac 1
rin    ins    vin    1k
vt4    st4    0      0
rt4    st4    trim4  1k
vt3    st3    0      0
rt3    st3    trim3  1k
vt2    st2    0      0
rt2    st2    trim2  1k
vt1    st1    0      0
rt1    st1    trim1  1k
vt0    st0    0      0
rt0    st0    trim0  1k
xdut   vdd 0 vin vcm trim4 trim3 trim2 trim1 trim0 vout saptrel
cload  vout   0      5p

.control
set num_threads=1
op
set pin = "$&v(vdd)"

foreach code 0 16 31
  if $code = 16
    alter vt4 dc=$pin
  end
  if $code = 31
    alter vt3 dc=$pin
    alter vt2 dc=$pin
    alter vt1 dc=$pin
    alter vt0 dc=$pin
  end
  ac dec 50 100 100k
  let gain_db = vdb(vout) - vdb(vin)
  meas ac reference find gain_db at=100
  let level = reference - 3.0103
  meas ac fc_code$code when gain_db=$&level
  destroy all
end
.endc

.end
