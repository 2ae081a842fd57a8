* array_ratio -- C1/C2 of the array alone at 1 kHz for all 64 codes, and the largest step
* VN and VP are held at 0 V by sources whose currents read the capacitances: 1 V AC on SENSE
* gives C1 = |I(VN)|/(2 pi f), 1 V AC on BPO gives C2. Bit k on: Sk = vdd, SBk = 0.
* ngspice's default tolerances, written out: ten times tighter moves no figure (design notes)
.option reltol=1e-3 vntol=1e-6 abstol=1e-12
.param code=0 drive_sense=1 drive_bpo=0
.param bit5 = {floor(code/32)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

Xarray sense sens_ref vn vp bpo vcm s5 s4 s3 s2 s1 s0 sb5 sb4 sb3 sb2 sb1 sb0 vss chott_array
Vvn    vn 0 0
Vvp    vp 0 0
Vref   sens_ref 0 0
Vvcm   vcm 0 0
Vvss   vss 0 0
Vsense sense 0 dc 0 ac {drive_sense}
Vbpo   bpo 0 dc 0 ac {drive_bpo}

* SWITCH GATES
Vs5  s5  0 {vdd*bit5}
Vs4  s4  0 {vdd*bit4}
Vs3  s3  0 {vdd*bit3}
Vs2  s2  0 {vdd*bit2}
Vs1  s1  0 {vdd*bit1}
Vs0  s0  0 {vdd*bit0}
Vsb5 sb5 0 {vdd*(1 - bit5)}
Vsb4 sb4 0 {vdd*(1 - bit4)}
Vsb3 sb3 0 {vdd*(1 - bit3)}
Vsb2 sb2 0 {vdd*(1 - bit2)}
Vsb1 sb1 0 {vdd*(1 - bit1)}
Vsb0 sb0 0 {vdd*(1 - bit0)}

.control
let w = 2*pi*1k
let code = 0
let ratio_last = 0
let ratio_code0 = 0
let step_max = 0
let c1_ff = 0
let c2_ff = 0

* CODE SWEEP: C1 from SENSE, then C2 from BPO
while code < 64
  alterparam code = $&code
  alterparam drive_sense = 1
  alterparam drive_bpo = 0
  reset
  ac lin 1 1k 1k
  let c1_ff = 1e15*mag(i(vvn))/w
  alterparam drive_sense = 0
  alterparam drive_bpo = 1
  reset
  ac lin 1 1k 1k
  let c2_ff = 1e15*mag(i(vvn))/w
  let ratio = c1_ff/c2_ff
  if code = 0
    let ratio_code0 = ratio
    echo "c1_code0_ff = $&c1_ff"
    echo "c2_ff = $&c2_ff"
  else
    let step = 100*(ratio/ratio_last - 1)
    if step > step_max
      let step_max = step
    end
    if step < 0
      echo "C1/C2 falls from code $&code - 1 to $&code"
      let step_max = 100
    end
  end
  let ratio_last = ratio
  let code = code + 1
end
echo "c1_code63_ff = $&c1_ff"
echo "c1_c2_code0 = $&ratio_code0"
echo "c1_c2_code63 = $&ratio_last"
echo "step_max_pct = $&step_max"
.endc
.end
