* power -- supply power of the read-out with its four sensors biased, over a settled transient window
* SEL = 1 at a middle code, sensor 0 selected, every sensor biased by its mirror output,
* the reference sunk by the bench as in use. No tone is on.
.include cells/chott.spice
.option gmin=1e-15
.param code=32 sel=1
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott

.control
op
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
let iref_v = v(iref)
echo "bpo_vcm_mv = $&bpo_vcm_mv"
echo "iref_v = $&iref_v"
foreach s 0 1 2 3
  let isns_na = 1e9*i(vtone{$s})
  echo isns{$s}_na = $&isns_na
end
tran 10u 3m 0 10u
meas tran supply_a avg i(vdd) from=1m to=3m
let power_uw = -1e6*supply_a*v(vdd)[0]
echo "power_uw = $&power_uw"
.endc
.end
