* sense_st -- |ST| and nonlinearity of chott_sense at 20 nA over 0 to 70 C
* The sensor alone, fed as the mirror's cascoded output feeds it: 20 nA with 10 GOhm and
* 1 pF in parallel. The fit is a least-squares line over 1 K steps.
Xsense sense sens_s chott_sense
* corner supply; the cell has no supply pin
Vdd   vdd 0 {vdd}
Isns  0 sense 20n
Rsns  sense 0 10g
Csns  sense 0 1p
Vsens sens_s 0 0

.control
* OPERATING POINT AT THE CORNER
op
let isns_na = 1e9*i(vsens)
let vsense_mv = 1000*(v(sense) - v(sens_s))
echo "isns_na = $&isns_na"
echo "vsense_mv = $&vsense_mv"

* LEAST-SQUARES LINE
dc temp 0 70 1
let t = vector(71)
let vs = v(sense) - v(sens_s)
let tm = mean(t)
let vm = mean(vs)
let slope = mean((t - tm)*(vs - vm))/mean((t - tm)*(t - tm))
let resid = vs - vm - slope*(t - tm)
let span = abs(slope)*70
let nonlin_pct = 100*vecmax(abs(resid))/span
let st_mv_per_k = abs(1000*slope)
echo "st_mv_per_k = $&st_mv_per_k"
echo "nonlin_pct = $&nonlin_pct"
.endc
.end
