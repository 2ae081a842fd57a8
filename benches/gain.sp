* gain -- closed-loop gain from the sense bus to BPO at 1 kHz for all 64 codes, and the poles
* Each sensor in turn is selected and driven by its own tone source (AC 1 V on Vtone{i}, the
* others silent), so SENSE is driven through the sensor's own impedance, its line and the
* mux; the gain is the ratio V(BPO)/V(SENSE), read at codes 0 and 63 and with the poles at
* code 63 for every sensor. The 64-code sweep, and so the step, is read with sensor 0
* selected: the ratio is the array's from the bus, which the selection does not enter. The
* gain from the tone source to OUT (sense pole, line and buffer included) is printed per
* code for sensor 0, for the trim table. The worst sensor is printed under each row's name,
* each sensor's figure beside it (the step is sensor 0's). gmin is lowered because the
* pseudo-resistors are near 1 TOhm. Every code's operating point fails its direct
* iteration, so it goes straight to gmin stepping (noopiter), and KLU solves.
* chott/low_corner.py, run after the deck, compares fL with release 1's at a matching corner.
.include cells/chott.spice
* ngspice's default tolerances, written out: a decade or two tighter leaves each code's gain
* scattered by up to 1.2e-4 all the same, at up to 63% more time (design notes)
.option gmin=1e-15 klu noopiter reltol=1e-3 vntol=1e-6 abstol=1e-12
.param code=0 sel=1
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott

.control
let supply = 0
let level = 0
let gain_last = 0
let code0_worst = 0
let code63_worst = 1e6
let step_worst = 0
let pole_worst = 1e9
let f_low_worst = 0
let f_high_worst = 1e9
let step_max = 0
let code = 0
let gain_code0 = 0
let gain_code63 = 0
op
let supply = v(vdd)
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"
* only what the analyses below read: the extracted cells bring some 10^4 vectors, and 260
* AC plots of all of them took 7 GB
save out xchott.xchannel.bpo xchott.xchannel.sense

foreach s 0 1 2 3
  * SELECT SENSOR AND ITS TONE SOURCE
  let level = supply*floor($s/2)
  alter vss1 dc = $&level
  let level = supply*($s - 2*floor($s/2))
  alter vss0 dc = $&level
  foreach other 0 1 2 3
    alter vtone{$other} acmag = 0
  end
  alter vtone{$s} acmag = 1

  * CODE SWEEP: every code with sensor 0, codes 0 and 63 with the others
  * the code pins are altered, not the parameter: alterparam and reset read the whole
  * netlist again, some 2000 extracted MIM units with it, for each code
  let step_max = 0
  let code = 0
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
    if $s = 0
      let tone_gain = mag(v(out))
      echo tone_gain_code{$&code} = $&tone_gain
      echo bpf_gain_code{$&code} = $&gain_now
    end
    if code = 0
      let gain_code0 = gain_now
    else
      if $s = 0
        let step = 100*(gain_now/gain_last - 1)
        if step > step_max
          let step_max = step
        end
        if step < 0
          echo "gain falls from code $&code - 1 to $&code"
          let step_max = 100
        end
      end
    end
    let gain_last = gain_now
    if $s = 0
      let code = code + 1
    else
      let code = code + 63
    end
  end
  let gain_code63 = gain_last
  echo gain{$s}_code0 = $&gain_code0
  echo gain{$s}_code63 = $&gain_code63
  if $s = 0
    echo step0_max_pct = $&step_max
    let step_worst = step_max
  end
  if gain_code0 > code0_worst
    let code0_worst = gain_code0
  end
  if gain_code63 < code63_worst
    let code63_worst = gain_code63
  end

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
  echo sense_pole{$s}_khz = $&sense_pole_khz
  echo f_low{$s}_hz = $&f_low_hz
  echo f_high{$s}_khz = $&f_high_khz
  if sense_pole_khz < pole_worst
    let pole_worst = sense_pole_khz
  end
  if f_low_hz > f_low_worst
    let f_low_worst = f_low_hz
  end
  if f_high_khz < f_high_worst
    let f_high_worst = f_high_khz
  end

  * RESPONSES FOR THE DATASHEET PLOT
  * response_codeN.txt in the run folder, sensor 0: |V(BPO)/V(SENSE)| and |V(OUT)/V(tone)|
  * at codes 63 and 0
  if $s = 0
    set wr_singlescale
    set wr_vecnames
    let bpf_mag = mag(v(xchott.xchannel.bpo)/v(xchott.xchannel.sense))
    let out_mag = mag(v(out))
    wrdata response_code63.txt bpf_mag out_mag
    foreach bit 0 1 2 3 4 5
      alter vd{$bit} dc = 0
    end
    ac dec 20 0.1 2meg
    let bpf_mag = mag(v(xchott.xchannel.bpo)/v(xchott.xchannel.sense))
    let out_mag = mag(v(out))
    wrdata response_code0.txt bpf_mag out_mag
  end
end
echo "gain_code0 = $&code0_worst"
echo "gain_code63 = $&code63_worst"
echo "step_max_pct = $&step_worst"
echo "sense_pole_khz = $&pole_worst"
echo "f_low_hz = $&f_low_worst"
echo "f_high_khz = $&f_high_worst"

.endc
.end
