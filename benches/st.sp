* st -- |ST| and nonlinearity of the sense voltage over 0 to 70 C, sensor on the real mirror
* The sensor is loaded as in the channel: the array at code 63 on SENSE and the buffer
* reading it (SEL = 0). The fit is a least-squares line over 1 K steps.
.include cells/chott.spice
.option gmin=1e-15
.param code=63 sel=0
.include benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out chott
Vsens sens_s 0 0
Vref  sens_ref 0 0

.control
op
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
let iref_v = v(iref)
let isns_na = 1e9*i(vsens)
echo "bpo_vcm_mv = $&bpo_vcm_mv"
echo "iref_v = $&iref_v"
echo "isns_na = $&isns_na"

dc temp 0 70 1
let t = vector(71)
let vs = v(xchott.xchannel.sense) - v(sens_s)
let tm = mean(t)
let vm = mean(vs)
let slope = mean((t - tm)*(vs - vm))/mean((t - tm)*(t - tm))
let resid = vs - vm - slope*(t - tm)
let span = abs(slope)*70
let nonlin = 100*vecmax(abs(resid))/span
let st = -1000*slope
let dv = deriv(vs)
let st0 = -1000*dv[0]
let st70 = -1000*dv[70]
echo "st_mv_per_k = $&st"
echo "nonlin_pct = $&nonlin"
echo "st_at_0c_mv_per_k = $&st0"
echo "st_at_70c_mv_per_k = $&st70"

* SWEEP FOR THE DATASHEET PLOT
* st_sweep.txt in the run folder: temperature, sense voltage, local |ST| and the residual
set wr_singlescale
set wr_vecnames
let sense_mv = 1000*vs
let st_local_mv_per_k = -1000*dv
let resid_uv = 1e6*resid
wrdata st_sweep.txt sense_mv st_local_mv_per_k resid_uv

* CURVATURE OF THE TRIM READING
* V(OUT) - V(SENS_REF) is what the tester reads; k is the quadratic through 0, 35 and 70 C
let reading = v(out) - v(sens_ref)
let k = (reading[0] + reading[70] - 2*reading[35])/(2*35*35)
let curvature_uv_per_k2 = 1e6*k
echo "curvature_uv_per_k2 = $&curvature_uv_per_k2"
.endc
.end
