* hold -- power-on hold, park-to-reset gap and settle timer after supply ramps, PD and RST
* The timers run from the mirror on the bench reference, with the band-pass on IREF as its
* bias load and its VBP pull-up in power-down, and the switch drivers close the loop through
* PARK and RSTI as in the channel. The band-pass sees the array as plain capacitance. Every
* power-up starts from 0 V on every node (uic) with ramps of 10 us and 1 ms: RST and PD
* low; RST held high and released at 6 ms; PD held high and released at 2 ms. Then a 1 ms
* RST pulse on a powered macro. t_A is PARK's fall after the ramp's end (or PD's fall), the
* gap RSTI's fall after PARK's fall where the hold ends the reset, t_S STL's fall after
* RSTI's fall. The block's own supply current is read when idle and in power-down.
.include cells/chott_ctrl.spice
.param code=0 sel=1
.include benches/sources.inc

Xmirror vdd iref sense0 sense1 sense2 sense3 chott_mirror
Rsense0 sense0 0 10meg
Rsense1 sense1 0 10meg
Rsense2 sense2 0 10meg
Rsense3 sense3 0 10meg
Xbpf    vdd 0 vcm vn vp bpo iref rstb pdb pl park stl chott_bpf
Cvn     vn  0 2.6p
Cvp     vp  0 2.6p
Cbpo_vn bpo vn 32f
Cbpo_vss bpo 0 5p
Vhold   vdd vdd_hold dc 0
Xhold   vdd_hold 0 iref pdi park rsti pord holdd stld chott_hold
Xctrl   d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd pord holdd stld s5 s4 s3 s2 s1 s0 sb5 sb4 sb3
+       sb2 sb1 sb0 seli selb m3 m2 m1 m0 pub rstb pdi pdb park rsti stl vdd 0 chott_ctrl

.control
* vectors made before the first analysis stay visible from every plot
let supply = 0
let half = 0
let rise = 0
let rst_off = 6m
let rst_off_edge = rst_off + 20n
let pd_off = 2m
let pd_off_edge = pd_off + 20n
let por = vector(6)
let gap = vector(4)
let settle = vector(7)
let k = 0
let j = 0
op
let supply = v(vdd)
let half = supply/2
save v(vdd) v(park) v(rsti) v(stl) i(vhold)

foreach ramp 10us 1ms
  let rise = $ramp

* RST AND PD LOW
  alter @vdd[pwl] = [ 0 0 $&rise $&supply ]
  alter @vrst[pwl] = [ 0 0 1 0 ]
  alter @vpd[pwl] = [ 0 0 1 0 ]
  tran 10u 12m 0 10u uic
  meas tran park_fall when v(park)=$&half fall=1
  meas tran rsti_fall when v(rsti)=$&half fall=1
  meas tran stl_fall when v(stl)=$&half fall=1
  let ta = 1000*(park_fall - rise)
  let gap_ms = 1000*(rsti_fall - park_fall)
  let ts = 1000*(stl_fall - rsti_fall)
  echo "ta_run_$ramp = $&ta"
  echo "gap_run_$ramp = $&gap_ms"
  echo "ts_run_$ramp = $&ts"
  let por[k] = ta
  let gap[j] = gap_ms
  let settle[k] = ts

* RST HELD THROUGH THE RAMP
  alter @vrst[pwl] = [ 0 $&supply $&rst_off $&supply $&rst_off_edge 0 ]
  tran 10u 13m 0 10u uic
  meas tran park_fall when v(park)=$&half fall=1
  meas tran rsti_fall when v(rsti)=$&half fall=1
  meas tran stl_fall when v(stl)=$&half fall=1
  let ta = 1000*(park_fall - rise)
  let rsti_after_rst = 1000*(rsti_fall - rst_off)
  let ts = 1000*(stl_fall - rsti_fall)
  echo "ta_rst_$ramp = $&ta"
  echo "rsti_after_rst_$ramp = $&rsti_after_rst"
  echo "ts_rst_$ramp = $&ts"
  let por[k+1] = ta
  let settle[k+1] = ts

* PD HELD THROUGH THE RAMP
  alter @vrst[pwl] = [ 0 0 1 0 ]
  alter @vpd[pwl] = [ 0 $&supply $&pd_off $&supply $&pd_off_edge 0 ]
  tran 10u 12m 0 10u uic
  meas tran park_fall when v(park)=$&half fall=1
  meas tran rsti_fall when v(rsti)=$&half fall=1
  meas tran stl_fall when v(stl)=$&half fall=1
  let ta = 1000*(park_fall - pd_off)
  let gap_ms = 1000*(rsti_fall - park_fall)
  let ts = 1000*(stl_fall - rsti_fall)
  echo "ta_pd_$ramp = $&ta"
  echo "gap_pd_$ramp = $&gap_ms"
  echo "ts_pd_$ramp = $&ts"
  let por[k+2] = ta
  let gap[j+1] = gap_ms
  let settle[k+2] = ts
  let i_block = i(vhold)
  meas tran pd_late avg i_block from=1.5m to=2m
  let pd_na = 1e9*pd_late
  echo "hold_pd_na_$ramp = $&pd_na"
  let k = k + 3
  let j = j + 2
end

* RST PULSE ON A POWERED MACRO
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vrst[pwl] = [ 0 0 0.5m 0 0.50002m $&supply 1.5m $&supply 1.50002m 0 ]
tran 10u 9m 0 10u
meas tran rsti_fall when v(rsti)=$&half fall=1
meas tran stl_fall when v(stl)=$&half fall=1
let ts = 1000*(stl_fall - rsti_fall)
echo "ts_pulse = $&ts"
let settle[6] = ts
let i_block = i(vhold)
meas tran idle avg i_block from=8m to=9m
let idle_na = 1e9*idle
echo "hold_idle_na = $&idle_na"

* WORST CASES
let por_early = vecmin(por)
let por_late = vecmax(por)
let settle_short = vecmin(settle)
let settle_long = vecmax(settle)
let gap_least = vecmin(gap)
echo "por_early_ms = $&por_early"
echo "por_late_ms = $&por_late"
echo "settle_timer_min_ms = $&settle_short"
echo "settle_timer_ms = $&settle_long"
echo "hold_gap_ms = $&gap_least"
.endc
.end
