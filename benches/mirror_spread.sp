* mirror_spread -- spread of the mirror's four output currents, 100 x (max - min)/mean, in %
* IREF as in the channel (1 uA sunk from VBP, 100 MOhm and 1 pF across it); each ISNSi held
* at the sensor's 0.35 V by its own source, which reads its current. One operating point
* at the corner's temperature.
.option gmin=1e-15
Xmirror vdd vbp isns0 isns1 isns2 isns3 chott_mirror
Vdd   vdd 0 {vdd}

* REFERENCE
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
op
let io = vector(4)
let io[0] = i(visns0)
let io[1] = i(visns1)
let io[2] = i(visns2)
let io[3] = i(visns3)
let spread_pct = 100*(vecmax(io) - vecmin(io))/mean(io)
let isns_mean_na = 1e9*mean(io)
let isns0_na = 1e9*io[0]
let isns1_na = 1e9*io[1]
let isns2_na = 1e9*io[2]
let isns3_na = 1e9*io[3]
echo "spread_pct = $&spread_pct"
echo "isns_mean_na = $&isns_mean_na"
echo "isns0_na = $&isns0_na"
echo "isns1_na = $&isns1_na"
echo "isns2_na = $&isns2_na"
echo "isns3_na = $&isns3_na"
.endc
.end
