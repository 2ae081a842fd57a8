* loop gain by Tian's method, each sensor selected, codes 0 and 63, both SEL modes
* Before this, the deck sets loop_input (the amplifier's side of the break, where VPRB
* is + and IPRB injects), loop_return, and phases: 0 leaves the settle phase to its timer,
* 1 (after the phase) and 2 (in it) drive VSTLD high and low. Run 1 drives VPRB, run 2
* drives IPRB; with Tv = -v(return)/v(input) and Ti = i(vprb)/(1 - i(vprb)),
* T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Results cross plots as variables; a failed meas keeps its old value, so each result is
* preset to an impossible one and checked.
.control
op
let bpo_vcm_mv = 1000*(v(xchott.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"
let supply = v(vdd)
set supply = "$&supply"
set pm_worst = 1000
set lg_worst = 1000
set failed = 0
foreach sensor 0 1 2 3
  let level = $supply*floor($sensor/2)
  alter vss1 dc = $&level
  let level = $supply*($sensor - 2*floor($sensor/2))
  alter vss0 dc = $&level
  foreach code 0 63
    let level = $supply*floor($code/63)
    foreach bit 0 1 2 3 4 5
      alter vd{$bit} dc = $&level
    end
    foreach select 0 1
      let level = $select*$supply
      alter vsel dc = $&level
      foreach phase $phases
        set tag = ""
        if $phase = 1
          alter vstld dc = $supply
          set tag = _after
        end
        if $phase = 2
          * the phase changes the loop only below a few kHz, which the sensor does not
          * enter: sensor 0 alone carries it
          if $sensor > 0
            continue
          end
          alter vstld dc = 0
          set tag = _in
        end
        alter vprb acmag = 1
        alter iprb acmag = 0
        ac dec 20 1m 100meg
        set vplot = $curplot
        alter vprb acmag = 0
        alter iprb acmag = 1
        ac dec 20 1m 100meg
        let tv = -{$vplot}.v($loop_return)/{$vplot}.v($loop_input)
        let ti = i(vprb)/(1 - i(vprb))
        let tl = (tv*ti - 1)/(tv + ti + 2)
        let tl_db = db(tl)
        let tl_ph = 180/pi*cph(tl)
        let lg = vecmax(tl_db)
        let unity_hz = -1
        let unity_ph = 1e3
        meas ac unity_hz when tl_db = 0 fall = last
        meas ac unity_ph find tl_ph when tl_db = 0 fall = last
        if unity_hz > 0 & unity_ph < 1e3
          let pm = 180 + unity_ph
          let pm = pm - 360*floor((pm + 180)/360)
          let ugf_khz = unity_hz/1e3
          echo pm{$sensor}_code{$code}_sel{$select}{$tag}_deg = $&pm
          echo ugf{$sensor}_code{$code}_sel{$select}{$tag}_khz = $&ugf_khz
          if pm < $pm_worst
            set pm_worst = "$&pm"
          end
        else
          set failed = 1
        end
        echo loop_gain{$sensor}_code{$code}_sel{$select}{$tag}_db = $&lg
        if lg < $lg_worst
          set lg_worst = "$&lg"
        end
      end
    end
  end
end
echo "loop_gain_db = $lg_worst"
if $failed = 0
  echo "pm_deg = $pm_worst"
end
.endc
