* mirror_drift -- drift of the mirror's 1:50 ratio I(ISNS)/I(IREF) over 0 to 70 C, in ppm/K
* IREF as in the channel (1 uA sunk from VBP, 100 MOhm and 1 pF across it); ISNS held at
* the sensor's 0.35 V. The drift is the least-squares slope of the ratio over a DC
* temperature sweep in 1 K steps, divided by its mean.
.option gmin=1e-15
Xmirror vdd vbp isns chott_mirror
Vdd   vdd 0 {vdd}

* REFERENCE, READ IN SERIES
Viref vbp iref 0
Iiref iref 0 1u
Riref iref 0 100meg
Ciref iref 0 1p

* SENSOR VOLTAGE, READ IN SERIES
Visns isns sns 0
Vsns  sns 0 0.35

.control
dc temp 0 70 1
let t = vector(71)
let ratio = i(visns)/i(viref)
let tm = mean(t)
let rm = mean(ratio)
let slope = mean((t - tm)*(ratio - rm))/mean((t - tm)*(t - tm))
let drift_ppm_per_k = 1e6*slope/rm
let isns_na = 1e9*i(visns)[27]
let ratio_27c = ratio[27]
let vbp_27c = v(vbp)[27]
echo "drift_ppm_per_k = $&drift_ppm_per_k"
echo "isns_na = $&isns_na"
echo "ratio = $&ratio_27c"
echo "vbp_v = $&vbp_27c"
.endc
.end
