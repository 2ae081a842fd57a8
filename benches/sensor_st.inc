* sensor-only ST of the four sensors at the corner temperature, and BPO - VCM at the operating point
* dV/dT of each sense voltage less r_sense x dI/dT of its current, from one 2 K DC sweep
* about the corner temperature: every sensor is biased at once, so one sweep serves all
* four. Each sensor's current is its series tone source Vtone{i}, and r_sense comes from two
* operating points at IREF +-1%, so no device inside a drawn sensor is read.
* st_sensor0..3 (V/K), r_sense0..3 and supply stay in the constant plot for the deck.
Btemp temperature 0 v = temper

.control
let supply = 0
foreach s 0 1 2 3
  let st_sensor{$s} = 0
  let r_sense{$s} = 0
  let v_up{$s} = 0
  let i_up{$s} = 0
end
op
let supply = v(vdd)
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"

* R_SENSE FROM IREF +-1%
alter iiref dc = 1.01u
op
foreach s 0 1 2 3
  let v_up{$s} = v(sense_t{$s}) - v(sens_s{$s})
  let i_up{$s} = i(vtone{$s})
end
alter iiref dc = 0.99u
op
foreach s 0 1 2 3
  let r_sense{$s} = (v_up{$s} - v(sense_t{$s}) + v(sens_s{$s}))/(i_up{$s} - i(vtone{$s}))
  let r_sense_mohm = r_sense{$s}/1e6
  echo r_sense{$s}_mohm = $&r_sense_mohm
end
alter iiref dc = 1u

* 2 K SWEEP
op
let t_low = v(temperature) - 1
let t_high = v(temperature) + 1
dc temp $&t_low $&t_high 1
foreach s 0 1 2 3
  let vs = v(sense_t{$s}) - v(sens_s{$s})
  let is = i(vtone{$s})
  let r_now = r_sense{$s}
  let st_sensor{$s} = abs((vs[2] - vs[0])/2 - r_now*(is[2] - is[0])/2)
  let st_now = 1000*st_sensor{$s}
  echo st_sensor{$s}_mv_per_k = $&st_now
end
.endc
