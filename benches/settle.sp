* settle -- BPO's settling after supply ramps with any RST and PD, and after a 2 K step, against its own operating point
* Rest is the deck's operating point with every tone off, so a record that ends on a rail
* cannot pass for a settled one. Power-up: every node from 0 V (uic), the supply rising in
* 10 us and in 1 ms with RST and PD low, with RST held (rising with the supply, falling
* 5 ms later) and with PD held (falling 3 ms after the ramp); 30 ms each. The 2 K step is
* 2 K x 1.34 mV/K on sensor 0's step source, in series with its source, as sudden heating
* of tile 0 moves it, at code 63 where it moves BPO most; 1.5 s. Each record must end with
* its last 10 ms within 2 mV of rest and VN - VP within 10 mV (the weak-inversion pair's gm
* is then within 2% of its small-signal value); settle_s is printed only then. vg's error
* is read 10 us before the internal reset ends, ahead of the release's own edge.
.include cells/chott.spice
.option gmin=1e-15
.param code=63 sel=1
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott

.control
let supply = 0
let rest = 0
let vg_rest = 0
let settle_worst = 0
let vg_worst = 0
let end_worst = 0
let vnvp_worst = 0
let stop = 0
let ramp = 0
let level = 0
op
let supply = v(vdd)
let rest = v(xchott.xchannel.bpo)
let vg_rest = v(xchott.xchannel.xbpf.vg)
let bpo_vcm_mv = 1000*(rest - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"
save xchott.xchannel.bpo xchott.xchannel.vp xchott.vn xchott.xchannel.xbpf.vg xchott.xchannel.rsti vdd vcm

* POWER-UP
* case 1: RST and PD low; 2: RST held; 3: PD held
foreach ramp_time 10u 1m
  foreach case 1 2 3
    let ramp = $ramp_time
    alter @vdd[pwl] = [ 0 0 $&ramp $&supply ]
    alter @vrst[pwl] = [ 0 0 1 0 ]
    alter @vpd[pwl] = [ 0 0 1 0 ]
    if $case = 2
      let level = ramp + 5m
      let edge = level + 20n
      alter @vrst[pwl] = [ 0 0 $&ramp $&supply $&level $&supply $&edge 0 ]
    end
    if $case = 3
      let level = ramp + 3m
      let edge = level + 20n
      alter @vpd[pwl] = [ 0 0 $&ramp $&supply $&level $&supply $&edge 0 ]
    end
    let stop = ramp + 30m
    tran 20u $&stop 0 20u uic
    let error = abs(v(xchott.xchannel.bpo) - rest)
    let late = stop - 10m
    meas tran end_error max error from=$&late to=$&stop
    let vnvp = abs(v(xchott.vn)[length(time) - 1] - v(xchott.xchannel.vp)[length(time) - 1])
    let half = supply/2
    meas tran release when v(xchott.xchannel.rsti)=$&half fall=last
    let before = release - 10u
    meas tran vg_release find v(xchott.xchannel.xbpf.vg) at=$&before
    meas tran leave when error=0.02 cross=last
    let settle_case = leave - ramp
    if settle_case < 0
      let settle_case = 0
    end
    let vg_error_mv = 1000*abs(vg_release - vg_rest)
    let end_error_mv = 1000*end_error
    let vnvp_mv = 1000*vnvp
    let release_ms = 1000*(release - ramp)
    echo ramp $ramp_time case $case: reset ends $&release_ms ms after the ramp
    echo vg_error_mv_{$ramp_time}_case{$case} = $&vg_error_mv
    echo settle_s_{$ramp_time}_case{$case} = $&settle_case
    echo end_error_mv_{$ramp_time}_case{$case} = $&end_error_mv
    echo vn_vp_end_mv_{$ramp_time}_case{$case} = $&vnvp_mv
    if settle_case > settle_worst
      let settle_worst = settle_case
    end
    if vg_error_mv > vg_worst
      let vg_worst = vg_error_mv
    end
    if end_error_mv > end_worst
      let end_worst = end_error_mv
    end
    if vnvp_mv > vnvp_worst
      let vnvp_worst = vnvp_mv
    end
  end
end
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrst[pwl] = [ 0 0 1 0 ]
alter @vpd[pwl] = [ 0 0 1 0 ]

* 2 K STEP
alter @vstep0[pwl] = [ 0 0 10m 0 10.001m -2.68m ]
tran 1m 1.5 0 1m
let error = abs(v(xchott.xchannel.bpo) - rest)
meas tran end_error max error from=1.49 to=1.5
meas tran leave when error=0.02 cross=last
let settle_step = leave - 10m
let end_error_mv = 1000*end_error
let vnvp_mv = 1000*abs(v(xchott.vn)[length(time) - 1] - v(xchott.xchannel.vp)[length(time) - 1])
echo "settle_s_step = $&settle_step"
echo "end_error_mv_step = $&end_error_mv"
echo "vn_vp_end_mv_step = $&vnvp_mv"
if settle_step > settle_worst
  let settle_worst = settle_step
end
if end_error_mv > end_worst
  let end_worst = end_error_mv
end
if vnvp_mv > vnvp_worst
  let vnvp_worst = vnvp_mv
end

echo "vg_error_mv = $&vg_worst"
echo "end_error_mv = $&end_worst"
echo "vn_vp_end_mv = $&vnvp_worst"
if end_worst < 2 & vnvp_worst < 10
  echo "settle_s = $&settle_worst"
else
  echo "a record ends off rest or with the pair outside its linear range: settle_s is not given"
end
.endc
.end
