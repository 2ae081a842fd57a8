* sensor-only ST at the corner temperature, and BPO - VCM at the operating point
* dV/dT of SENSE less r_sense x dI/dT of the sensor current, from a 2 K DC sweep about
* the corner temperature; st_sensor (V/K) stays in the constant plot for the deck
Btemp temperature 0 v = temper

.control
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
.endc
