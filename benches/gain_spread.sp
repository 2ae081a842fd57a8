* gain_spread -- closed-loop gain from the sense bus to BPO at 1 kHz, codes 0 and 63, for mismatch
* The array's ratio error is invisible to the trim, so its sample spread is a row of its own.
* Sensor 0 is selected and driven by its tone source; the ratio does not depend on the sensor.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=1
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott

.control
let supply = 0
op
let supply = v(vdd)
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"
alter vtone0 acmag = 1
foreach code 0 63
  let level = supply*floor($code/63)
  foreach bit 0 1 2 3 4 5
    alter vd{$bit} dc = $&level
  end
  ac lin 1 1k 1k
  let gain = mag(v(xchott.xchannel.bpo)/v(xchott.xchannel.sense))
  echo gain_code{$code} = $&gain
end
.endc
.end
