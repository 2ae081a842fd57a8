* power -- supply power of the whole channel, averaged over a settled transient window
* SEL = 1 at a middle code, reference sunk by the bench as in use.
.include cells/chott.spice
.option gmin=1e-15
.param code=32 sel=1
.include benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out chott
Vsens sens_s 0 0
Vref  sens_ref 0 0

.control
op
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
let iref_v = v(iref)
let isns_na = 1e9*i(vsens)
echo "bpo_vcm_mv = $&bpo_vcm_mv"
echo "iref_v = $&iref_v"
echo "isns_na = $&isns_na"
tran 10u 3m 0 10u
meas tran supply_a avg i(vdd) from=1m to=3m
let power_uw = -1e6*supply_a*v(vdd)[0]
echo "power_uw = $&power_uw"
.endc
.end
