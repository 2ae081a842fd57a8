* gain_spread -- closed-loop gain from the sense node to BPO at 1 kHz, codes 0 and 63, for mismatch
* The array's ratio error is invisible to the trim, so its sample spread is a row of its own.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=1
.include benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out chott
Vtone sens_s 0 dc 0 ac 1
Vref  sens_ref 0 0

.control
op
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"
ac lin 1 1k 1k
let gain = mag(v(xchott.xchannel.bpo)/v(xchott.xchannel.sense))
echo "gain_code0 = $&gain"
alterparam code = 63
reset
ac lin 1 1k 1k
let gain = mag(v(xchott.xchannel.bpo)/v(xchott.xchannel.sense))
echo "gain_code63 = $&gain"
.endc
.end
