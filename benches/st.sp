* st -- |ST| and nonlinearity of each sense voltage over 0 to 70 C, sensors on the real mirror
* Each sensor in turn is selected (SS = i) and so loaded as in the channel: its line, the
* mux, the array at code 63 and the buffer reading it (SEL = 0). The fit is a least-squares
* line over 2.5 K steps (29 points). No tone is on. The worst sensor is printed under the
* row's name.
.include cells/chott.spice
.option gmin=1e-15 klu
.param code=63 sel=0
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott

.control
let st_worst = 1e3
let nonlin_worst = 0
let supply = 0
op
let supply = v(vdd)
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
let iref_v = v(iref)
echo "bpo_vcm_mv = $&bpo_vcm_mv"
echo "iref_v = $&iref_v"
foreach s 0 1 2 3
  let isns_na = 1e9*i(vtone{$s})
  echo isns{$s}_na = $&isns_na
end

foreach s 0 1 2 3
  * SELECT SENSOR
  let level = supply*floor($s/2)
  alter vss1 dc = $&level
  let level = supply*($s - 2*floor($s/2))
  alter vss0 dc = $&level

  * LEAST-SQUARES LINE
  dc temp 0 70 2.5
  let t = 2.5*vector(29)
  let vs = v(sense_t{$s}) - v(sens_s{$s})
  let tm = mean(t)
  let vm = mean(vs)
  let slope = mean((t - tm)*(vs - vm))/mean((t - tm)*(t - tm))
  let resid = vs - vm - slope*(t - tm)
  let span = abs(slope)*70
  let nonlin = 100*vecmax(abs(resid))/span
  let st = -1000*slope
  let dv = deriv(vs)
  let st0 = -1000*dv[0]
  let st70 = -1000*dv[28]
  echo st{$s}_mv_per_k = $&st
  echo nonlin{$s}_pct = $&nonlin
  echo st{$s}_at_0c_mv_per_k = $&st0
  echo st{$s}_at_70c_mv_per_k = $&st70
  if st < st_worst
    let st_worst = st
  end
  if nonlin > nonlin_worst
    let nonlin_worst = nonlin
  end

  * CURVATURE OF THE TRIM READING
  * V(OUT) - V(REFO) is what the tester reads; k is the quadratic through 0, 35 and 70 C
  let reading = v(out) - v(refo)
  let k = (reading[0] + reading[28] - 2*reading[14])/(2*35*35)
  let curvature = 1e6*k
  echo curvature{$s}_uv_per_k2 = $&curvature

  * SWEEP FOR THE DATASHEET PLOT
  * st_sweep.txt in the run folder, sensor 0: temperature, sense voltage, local |ST| and
  * the residual
  if $s = 0
    set wr_singlescale
    set wr_vecnames
    let sense_mv = 1000*vs
    let st_local_mv_per_k = -1000*dv
    let resid_uv = 1e6*resid
    wrdata st_sweep.txt sense_mv st_local_mv_per_k resid_uv
    echo "curvature_uv_per_k2 = $&curvature"
  end
end
echo "st_mv_per_k = $&st_worst"
echo "nonlin_pct = $&nonlin_worst"
.endc
.end
