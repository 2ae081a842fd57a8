* noise -- input-referred noise 0.5 to 2 kHz in mK rms, from .noise at codes 0 and 63
* The noise is referred to the tone source in series with SENS_S and divided by the
* sensor-only ST at the corner temperature (dV/dT of SENSE less r_sense x dI/dT of the
* sensor current). Default solver: KLU breaks .noise.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=1
.include benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out chott
Vtone sens_s 0 dc 0 ac 1
Vref  sens_ref 0 0
Btemp temperature 0 v = temper

.control
let noise_worst = 0
let st_sensor = 0
let r_sense = 0
save all @m.xchott.xchannel.xsense.xm1.msky130_fd_pr__nfet_01v8[id]
op
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"
let r_sense = 1/(@m.xchott.xchannel.xsense.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xchott.xchannel.xsense.xm1.msky130_fd_pr__nfet_01v8[gds])
let t_low = v(temperature) - 1
let t_high = v(temperature) + 1
dc temp $&t_low $&t_high 1
let vs = v(xchott.xchannel.sense) - v(sens_s)
let is = @m.xchott.xchannel.xsense.xm1.msky130_fd_pr__nfet_01v8[id]
let st_sensor = abs((vs[2] - vs[0])/2 - r_sense*(is[2] - is[0])/2)
let st_sensor_mv_per_k = 1000*st_sensor
echo "st_sensor_mv_per_k = $&st_sensor_mv_per_k"

* CODE 0
noise v(out) vtone dec 50 500 2000
setplot noise2
print inoise_total
let mk = 1000*inoise_total/st_sensor
echo "noise_code0_mk = $&mk"
if mk > noise_worst
  let noise_worst = mk
end

* CODE 63
alterparam code = 63
reset
noise v(out) vtone dec 50 500 2000
setplot noise4
let mk = 1000*inoise_total/st_sensor
echo "noise_code63_mk = $&mk"
if mk > noise_worst
  let noise_worst = mk
end
echo "noise_mk = $&noise_worst"
.endc
.end
