saptrel_trimdac code sweep
* ==========================================================================
* trimdac_codes.sp
* Trim DAC transfer, output compliance and supply current
* ==========================================================================
* Corner lines: tt 1.8 V 27 C as written. For ss_cold use section ss,
* supply 1.62 and temperature 0; for ff_hot use ff, 1.98 and 70. The
* res/cap corners stay typical in these sections.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27

.include ../../spice/saptrel_trimdac.spice

.param code = 16
.param iref_nom = 210n

* --------------------------------------------------------------------------
* supply, reference and trim pins
* --------------------------------------------------------------------------
Vdd   vdd 0 {supply}
Iref  vdd iref {iref_nom}

Vt4 t4 0 {supply*(floor(code/16) - 2*floor(code/32))}
Vt3 t3 0 {supply*(floor(code/8)  - 2*floor(code/16))}
Vt2 t2 0 {supply*(floor(code/4)  - 2*floor(code/8))}
Vt1 t1 0 {supply*(floor(code/2)  - 2*floor(code/4))}
Vt0 t0 0 {supply*(code           - 2*floor(code/2))}
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k

XDUT vdd 0 iref trim4 trim3 trim2 trim1 trim0 io1 io2 io3 io4 io5 io6 io7 io8
+ saptrel_trimdac

* --------------------------------------------------------------------------
* 0.5 V port loads
* --------------------------------------------------------------------------
Vo1 io1 0 0.5
Vo2 io2 0 0.5
Vo3 io3 0 0.5
Vo4 io4 0 0.5
Vo5 io5 0 0.5
Vo6 io6 0 0.5
Vo7 io7 0 0.5
Vo8 io8 0 0.5

.control
set num_threads=1

* transfer, Io/Iref against 0.65 + 0.7*code/31
echo "code  io1/iref  io8/iref  ideal  io1/ideal-1"
foreach c 0 1 13 16 30 31
  alterparam code = $c
  reset
  op
  let r1 = -i(Vo1) / 210n
  let r8 = -i(Vo8) / 210n
  let ideal = 0.65 + 0.7 * $c / 31
  let err = (r1 / ideal - 1)
  echo "$c $&r1 $&r8 $&ideal $&err"
end

* every code, smallest step in LSB of 0.7/31
let ratio_prev = 0
let minstep = 10
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  op
  let ratio_now = -i(Vo1) / 210n
  if $c > 0
    let step = (ratio_now - ratio_prev) * 31 / 0.7
    if step < minstep
      let minstep = step
    end
  end
  let ratio_prev = ratio_now
end
echo "smallest code step (LSB): $&minstep"

* spread over all eight ports and supply current at code 16
alterparam code = 16
reset
op
let isupply = -i(Vdd) - 210n
let gmid = @m.xdut.xnd3.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xnd3.msky130_fd_pr__nfet_01v8[id]
let vov = v(xdut.nsum) - @m.xdut.xnd3.msky130_fd_pr__nfet_01v8[vth]
print i(Vo1) i(Vo2) i(Vo3) i(Vo4) i(Vo5) i(Vo6) i(Vo7) i(Vo8) isupply v(iref) v(xdut.nsum) v(xdut.isum) v(xdut.ndm) gmid vov

* port compliance at code 0, 16 and 31, io1 swept, io8 held at 0.5 V
foreach c 0 16 31
  alterparam code = $c
  reset
  dc Vo1 0.25 1.2 0.05
  let dev = i(Vo1) / i(Vo8) - 1
  print dev
end
.endc

.end
