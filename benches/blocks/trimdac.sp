* trimdac: Io against the code from a fixed reference current
* ------------------------------------------------------------------------------
* trimdac.sp  Trim DAC output current at codes 0, 16 and 31
* ------------------------------------------------------------------------------

.include ../../spice/saptrel_trimdac.spice

vsup   vdd    0      {vdd}
iref   vdd    iref   280n
vt4    trim4  0      0
vt3    trim3  0      0
vt2    trim2  0      0
vt1    trim1  0      0
vt0    trim0  0      0

* every sink held near the core's gate level, the source near the bias diode's
vo1    io1    0      0.4
vo2    io2    0      0.4
vo3    io3    0      0.4
vo4    io4    0      0.4
vo5    io5    0      0.4
vo6    io6    0      0.4
vo7    io7    0      0.4
vo8    io8    0      0.4
vop    iop    0      0.5

xdut   vdd 0 iref trim4 trim3 trim2 trim1 trim0 io1 io2 io3 io4 io5 io6 io7 io8 iop saptrel_trimdac

.control
set num_threads=1
op
set pin = "$&v(vdd)"
set io_code0 = "$&i(vo1)"
alter vt4 dc=$pin
op
set io_code16 = "$&i(vo1)"
set iop_code16 = "$&i(vop)"
alter vt3 dc=$pin
alter vt2 dc=$pin
alter vt1 dc=$pin
alter vt0 dc=$pin
op
let io_code0_na = -$io_code0*1e9
let io_code16_na = -$io_code16*1e9
let iop_code16_na = $iop_code16*1e9
let io_code31_na = -i(vo1)*1e9
let span = io_code31_na/io_code0_na
print io_code0_na io_code16_na iop_code16_na io_code31_na span
.endc

.end
