* pd_current -- current from VDD in power-down beyond the reference, from a transient after PD has settled
* No tone is on. The macro runs (sensor 0, code 63, SEL = 1) until PD rises at 0.1 ms; RST
* stays low at its pin and is held inside. The reference's 1 uA still flows: the macro
* routes it from VDD to the IREF pin, and that pin's current, taken through a series source,
* is subtracted from VDD's (it carries the bench reference's own 100 MOhm too). Both are
* averaged over the last 5 ms of 20 ms; the 5 ms before give the drift that shows PD has
* settled. I(VDD) less 1 uA is printed beside it. The levels of the nodes that must not
* float are printed.
.include cells/chott.spice
.option gmin=1e-15
.param code=63 sel=1
.include benches/sources.inc
.include benches/tiles.inc
Viref irefp iref dc 0
Xchott vdd 0 irefp vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott

.control
op
let run_na = -1e9*i(vdd)
echo "run_na = $&run_na"
let supply = v(vdd)
alter @vpd[pwl] = [ 0 0 0.1m 0 0.10002m $&supply ]
save i(vdd) i(viref) v(vdd) v(out) v(iref) v(xchott.xchannel.bpo) v(xchott.vn) v(xchott.xchannel.vp)
+    v(vcm) v(xchott.xchannel.xbpf.vg) v(xchott.xchannel.pl) v(xchott.xchannel.sense)
tran 10u 20m 0 100u
let beyond = -i(vdd) - i(viref)
meas tran pd_late avg beyond from=15m to=20m
meas tran pd_early avg beyond from=10m to=15m
meas tran iref_late avg i(viref) from=15m to=20m
let pd_current_na = 1e9*pd_late
let drift_na = 1e9*(pd_late - pd_early)
let iref_na = 1e9*iref_late
echo "iref_pin_na = $&iref_na"
echo "drift_na = $&drift_na"
let less_1ua_na = 1e9*pd_late + iref_na - 1000
echo "less_1ua_na = $&less_1ua_na"
echo "pd_current_na = $&pd_current_na"

* LEVELS IN POWER-DOWN, at the end
let n = length(time) - 1
let out_mv = 1000*v(out)[n]
let vbp_vdd_mv = 1000*(v(iref)[n] - v(vdd)[n])
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo)[n] - v(vcm)[n])
let vn_vcm_mv = 1000*(v(xchott.vn)[n] - v(vcm)[n])
let vp_vcm_mv = 1000*(v(xchott.xchannel.vp)[n] - v(vcm)[n])
let vg_vcm_mv = 1000*(v(xchott.xchannel.xbpf.vg)[n] - v(vcm)[n])
let sense_mv = 1000*v(xchott.xchannel.sense)[n]
echo "pd_out_mv = $&out_mv"
echo "pd_vbp_vdd_mv = $&vbp_vdd_mv"
echo "pd_bpo_vcm_mv = $&bpo_vcm_mv"
echo "pd_vn_vcm_mv = $&vn_vcm_mv"
echo "pd_vp_vcm_mv = $&vp_vcm_mv"
echo "pd_vg_vcm_mv = $&vg_vcm_mv"
echo "pd_sense_mv = $&sense_mv"
.endc
.end
