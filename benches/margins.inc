* ------------------------------------------------------------------------------
* margins.inc  Loop margins at every code and input level
* ------------------------------------------------------------------------------

* The deck that includes this lists its loops in $loops by number and its
* cases in $cases. Loop k is
* opened between its driving net dk and its gate net gk by the probe sources
* vpk and ipk. Loop 4 is the core's follower, whose sink ms the bench source
* isink moves away from Iout.

.control
set num_threads=1
set strict_errorhandling

op
set supply = "$&v(vdd)"

foreach code 0 31

  * trim pins
  if $code = 0
    let pin = 0
  else
    let pin = $supply
  end
  alter vt4 dc=$&pin
  alter vt3 dc=$&pin
  alter vt2 dc=$&pin
  alter vt1 dc=$&pin
  alter vt0 dc=$&pin

  * full scale
  * Half of Iin,dc over the transconductance, taken 20 mV apart at vcm.
  alter vins dc=0.9
  op
  let iin_rest = @m.xdut.xgm.xmoutcascode_a.msky130_fd_pr__pfet_01v8[id]
  set iin_dc = "$&iin_rest"
  alter vins dc=0.92
  op
  let transconductance = (@m.xdut.xgm.xmoutcascode_a.msky130_fd_pr__pfet_01v8[id] - $iin_dc)/0.02
  let full_scale = 0.5*abs($iin_dc/transconductance)
  set full_scale = "$&full_scale"
  echo "code $code: Iin,dc $iin_dc A, full scale $full_scale V"

  * cases: 0 at rest, 1 and 2 at the full-scale extremes, 3 and 4 with the
  * follower's sink at 0.3 and 1.5 Iin,dc
  foreach case $cases
    let level = 0.9
    if $case = 1
      let level = 0.9 + $full_scale
    end
    if $case = 2
      let level = 0.9 - $full_scale
    end
    alter vins dc=$&level
    if $case = 3
      let extra = -0.7*abs($iin_dc)
      alter isink dc=$&extra
    end
    if $case = 4
      let extra = 0.5*abs($iin_dc)
      alter isink dc=$&extra
    end

    foreach loop $loops
      let measure = 1
      if $case > 2
        if $loop <> 4
          let measure = 0
        end
      end
      if measure = 1

        * voltage injection, then current injection
        alter vp$loop acmag=1
        ac dec 20 10 100Meg
        set vplot = $curplot
        alter vp$loop acmag=0
        alter ip$loop acmag=1
        ac dec 20 10 100Meg
        alter ip$loop acmag=0

        * Middlebrook combination of the two return ratios
        let tv      = -{$vplot}.v(d$loop)/{$vplot}.v(g$loop)
        let ti      = -i(vp$loop)/(i(vp$loop) + 1)
        let loop    = (tv*ti - 1)/(tv + ti + 2)
        let loopdb  = db(loop)
        let loopph  = cph(loop)*180/pi
        let margin  = 180 + loopph
        let gainmar = -loopdb
        let dc_db   = loopdb[0]
        let dc_ph   = loopph[0]
        let low_ph  = vecmin(loopph)
        let last_db = loopdb[length(loopdb) - 1]

        * A loop positive at DC, or below unity gain, has no margin to print.
        * The run stops with an error, since the other loops' figures alone
        * would still meet the row.
        if abs(dc_ph) > 90
          echo "error: loop $loop code $code case $case: phase $&dc_ph deg at 10 Hz, positive feedback"
          quit 1
        else
          if dc_db > 0
            meas ac pm_deg find margin when loopdb=0 fall=1
            meas ac ugf_hz when loopdb=0 fall=1
            if low_ph < -180
              meas ac gm_db find gainmar when loopph=-180 fall=1
            else
              * The phase stays above -180 degrees up to 100 MHz, so the gain
              * margin there is a lower bound.
              let gm_db = -last_db
            end
            echo "loop $loop code $code case $case: dc $&dc_db dB, crossover $&ugf_hz Hz, pm $&pm_deg deg, gm $&gm_db dB"
            echo "pm_deg = $&pm_deg"
            echo "gm_db = $&gm_db"
          else
            echo "error: loop $loop code $code case $case: dc gain $&dc_db dB, below unity"
            quit 1
          end
        end
        destroy all
      end
    end
    if $case = 4
      alter isink dc=0
    end
  end
end
.endc
