* settle -- time for BPO to come within 20 mV of rest after a supply ramp and after a 2 K step
* Power-up: every node starts at 0 V and the supply rises in 10 us, RST and PD low. The 2 K
* step is 2 K x 1.34 mV/K on sensor 0's step source, in series with its source, as sudden
* heating of tile 0 moves it, at code 63 where it moves BPO most; sensor 0 is selected and
* the other tones are off. Each run lasts 1.5 s and its last value is the rest.
.include cells/chott.spice
.option gmin=1e-15
.param code=63 sel=1
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott

.control
let settle_worst = 0
let supply = 0
op
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"
let supply = v(vdd)

* SUPPLY RAMP
alter @vdd[pwl] = [ 0 0 10u $&supply ]
alter @vstep0[pwl] = [ 0 0 1 0 ]
tran 1m 1.5 0 1m uic
let rest = v(xchott.xchannel.bpo)[length(time) - 1]
let error = abs(v(xchott.xchannel.bpo) - rest)
meas tran ramp_leave when error=0.02 cross=last
let settle_ramp_s = ramp_leave
echo "settle_ramp_s = $&settle_ramp_s"
let settle_worst = settle_ramp_s

* 2 K STEP
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vstep0[pwl] = [ 0 0 10m 0 10.001m -2.68m ]
tran 1m 1.5 0 1m
let rest = v(xchott.xchannel.bpo)[length(time) - 1]
let error = abs(v(xchott.xchannel.bpo) - rest)
meas tran step_leave when error=0.02 cross=last
let settle_step_s = step_leave - 10m
echo "settle_step_s = $&settle_step_s"
if settle_step_s > settle_worst
  let settle_worst = settle_step_s
end
echo "settle_s = $&settle_worst"
.endc
.end
