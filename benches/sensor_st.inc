* sensor-only ST at the corner temperature, and BPO - VCM at the operating point
* dV/dT of SENSE less r_sense x dI/dT of the sensor current, from a 2 K DC sweep about
* the corner temperature. The sensor current is the deck's series source Vtone, and
* r_sense comes from two operating points at IREF +-1%, so no device inside the drawn
* sensor is read. st_sensor (V/K) stays in the constant plot for the deck.
Btemp temperature 0 v = temper

.control
let st_sensor = 0
let r_sense = 0
let v_up = 0
let i_up = 0
let v_down = 0
let i_down = 0
op
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"

* R_SENSE FROM IREF +-1%
alter iiref dc = 1.01u
op
let v_up = v(xchott.xchannel.sense) - v(sens_s)
let i_up = i(vtone)
alter iiref dc = 0.99u
op
let v_down = v(xchott.xchannel.sense) - v(sens_s)
let i_down = i(vtone)
alter iiref dc = 1u
let r_sense = (v_up - v_down)/(i_up - i_down)
let r_sense_mohm = r_sense/1e6
echo "r_sense_mohm = $&r_sense_mohm"

* 2 K SWEEP
op
let t_low = v(temperature) - 1
let t_high = v(temperature) + 1
dc temp $&t_low $&t_high 1
let vs = v(xchott.xchannel.sense) - v(sens_s)
let is = i(vtone)
let st_sensor = abs((vs[2] - vs[0])/2 - r_sense*(is[2] - is[0])/2)
let st_sensor_mv_per_k = 1000*st_sensor
echo "st_sensor_mv_per_k = $&st_sensor_mv_per_k"
.endc
