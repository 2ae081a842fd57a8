* gain -- closed-loop gain from the sense node to BPO at 1 kHz for all 64 codes, and the poles
* The drive is the tone source in series with SENS_S, so SENSE is driven through the
* sensor's own impedance; the gain is the ratio V(BPO)/V(SENSE). The gain from the tone
* source to OUT (sense pole and buffer included) is printed per code for the trim table. gmin is lowered because
* the pseudo-resistors are near 1 TOhm.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=1
.include benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out chott
Vtone sens_s 0 dc 0 ac 1
Vref  sens_ref 0 0

.control
let step_max = 0
let gain_last = 0
let gain_code0 = 0
let code = 0
let supply = 0
let level = 0
op
let supply = v(vdd)
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"

* CODE SWEEP
* the code pins are altered, not the parameter: alterparam and reset read the whole
* netlist again, some 2000 extracted MIM units with it, for each code
while code < 64
  let level = supply*(code - 2*floor(code/2))
  alter vd0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vd1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vd2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vd3 dc = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alter vd4 dc = $&level
  let level = supply*floor(code/32)
  alter vd5 dc = $&level
  ac lin 1 1k 1k
  let gain_now = mag(v(xchott.xchannel.bpo)/v(xchott.xchannel.sense))
  let tone_gain = mag(v(out))
  echo tone_gain_code{$&code} = $&tone_gain
  echo bpf_gain_code{$&code} = $&gain_now
  if code = 0
    let gain_code0 = gain_now
  else
    let step = 100*(gain_now/gain_last - 1)
    if step > step_max
      let step_max = step
    end
    if step < 0
      echo "gain falls from code $&code - 1 to $&code"
      let step_max = 100
    end
  end
  let gain_last = gain_now
  let code = code + 1
end
let gain_code63 = gain_last
echo "gain_code0 = $&gain_code0"
echo "gain_code63 = $&gain_code63"
echo "step_max_pct = $&step_max"

* POLES AT CODE 63
* f_high is the band-pass's own upper corner, from V(BPO)/V(SENSE), without the sense pole
ac dec 50 0.05 10meg
let hs = db(v(xchott.xchannel.sense))
let hb = db(v(xchott.xchannel.bpo))
let ha = db(v(xchott.xchannel.bpo)/v(xchott.xchannel.sense))
meas ac sense_pole when hs=-3 cross=1
meas ac mid find hb at=1k
let edge = mid - 3
meas ac f_low when hb=edge cross=1
meas ac amp_mid find ha at=1k
let amp_edge = amp_mid - 3
meas ac f_high when ha=amp_edge cross=2
let sense_pole_khz = sense_pole/1000
let f_low_hz = f_low
let f_high_khz = f_high/1000
echo "sense_pole_khz = $&sense_pole_khz"
echo "f_low_hz = $&f_low_hz"
echo "f_high_khz = $&f_high_khz"

* RESPONSES FOR THE DATASHEET PLOT
* response_codeN.txt in the run folder: |V(BPO)/V(SENSE)| and |V(OUT)/V(tone)| at codes 63 and 0
set wr_singlescale
set wr_vecnames
let bpf_mag = mag(v(xchott.xchannel.bpo)/v(xchott.xchannel.sense))
let out_mag = mag(v(out))
wrdata response_code63.txt bpf_mag out_mag
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
ac dec 20 0.1 2meg
let bpf_mag = mag(v(xchott.xchannel.bpo)/v(xchott.xchannel.sense))
let out_mag = mag(v(out))
wrdata response_code0.txt bpf_mag out_mag
.endc
.end
