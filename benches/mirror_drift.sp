* mirror_drift -- drift of each of the mirror's four 1:50 ratios I(ISNSi)/I(IREF) over 0 to 70 C, in ppm/K
* IREF as in the channel (1 uA sunk from VBP, 100 MOhm and 1 pF across it); each ISNSi held
* at the sensor's 0.35 V by its own source, which reads its current. The drift is the
* least-squares slope of a ratio over a DC temperature sweep in 1 K steps, divided by its
* mean; drift_ppm_per_k is the output of largest magnitude.
.option gmin=1e-15
Xmirror vdd vbp isns0 isns1 isns2 isns3 chott_mirror
Vdd   vdd 0 {vdd}

* REFERENCE, READ IN SERIES
Viref vbp iref 0
Iiref iref 0 1u
Riref iref 0 100meg
Ciref iref 0 1p

* SENSOR VOLTAGES, READ IN SERIES
Visns0 isns0 0 0.35
Visns1 isns1 0 0.35
Visns2 isns2 0 0.35
Visns3 isns3 0 0.35

.control
dc temp 0 70 1
let t = vector(71)
let tm = mean(t)
let drift = vector(4)
let ratio = i(visns0)/i(viref)
let drift[0] = 1e6*mean((t - tm)*(ratio - mean(ratio)))/mean((t - tm)*(t - tm))/mean(ratio)
let ratio = i(visns1)/i(viref)
let drift[1] = 1e6*mean((t - tm)*(ratio - mean(ratio)))/mean((t - tm)*(t - tm))/mean(ratio)
let ratio = i(visns2)/i(viref)
let drift[2] = 1e6*mean((t - tm)*(ratio - mean(ratio)))/mean((t - tm)*(t - tm))/mean(ratio)
let ratio = i(visns3)/i(viref)
let drift[3] = 1e6*mean((t - tm)*(ratio - mean(ratio)))/mean((t - tm)*(t - tm))/mean(ratio)
let drift_ppm_per_k = drift[0]
if abs(drift[1]) > abs(drift_ppm_per_k)
  let drift_ppm_per_k = drift[1]
end
if abs(drift[2]) > abs(drift_ppm_per_k)
  let drift_ppm_per_k = drift[2]
end
if abs(drift[3]) > abs(drift_ppm_per_k)
  let drift_ppm_per_k = drift[3]
end
let drift0_ppm_per_k = drift[0]
let drift1_ppm_per_k = drift[1]
let drift2_ppm_per_k = drift[2]
let drift3_ppm_per_k = drift[3]
let isns0_na = 1e9*i(visns0)[27]
let ratio0_27c = i(visns0)[27]/i(viref)[27]
let vbp_27c = v(vbp)[27]
echo "drift_ppm_per_k = $&drift_ppm_per_k"
echo "drift0_ppm_per_k = $&drift0_ppm_per_k"
echo "drift1_ppm_per_k = $&drift1_ppm_per_k"
echo "drift2_ppm_per_k = $&drift2_ppm_per_k"
echo "drift3_ppm_per_k = $&drift3_ppm_per_k"
echo "isns0_na = $&isns0_na"
echo "ratio0 = $&ratio0_27c"
echo "vbp_v = $&vbp_27c"
.endc
.end
