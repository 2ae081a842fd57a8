* crosstalk -- each unselected sensor's 0.5 K tone at OUT against the selected one's, the line coupling in mK/fF, the SENS_REF pull-up
* AC at 1 kHz, code 63, SEL = 1. For each selected sensor i (SS = i) and each other sensor j,
* a 0.5 K tone on sensor j with its aggressor in phase (the square wave's fundamental,
* 2 VDD / pi, through its line's 0.04 fF), against sensor i's own 0.5 K tone alone: the worst
* pair is printed under crosstalk_pct and each pair beside it. The tone is ST x dT with the
* sensor-only ST (negative: SENSE falls as the tile heats and its aggressor rises), from a
* +-1 K sweep less r_sense x dI/dT, r_sense from IREF +-1%. The line coupling is sensor i's
* own aggressor alone at OUT as a temperature, per fF of the 0.04 fF.
* The pull-up: with SEL = 0 each sensor's Kelvin line carries it to its tile ground; it is
* that line's current, Vtile less the sensor's own current in Vtone.
.include cells/chott.spice
.option gmin=1e-15
.param code=63 sel=0
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott
Btemp temperature 0 v = temper

.control
* kept in the constant plot across the analyses
let supply = 0
let t_op = 0
let level = 0
let vs_up = vector(4)
let is_up = vector(4)
let rs = vector(4)
let st = vector(4)
let pullup_worst = 0
let xt_worst = 0
let line_worst = 0
let own = 0
let agg_amp = 0
let tone_amp = 0
op
let supply = v(vdd)
let t_op = v(temperature)
let agg_amp = 2*supply/pi
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"

* SENS_REF PULL-UP, SEL = 0
foreach s 0 1 2 3
  let level = supply*floor($s/2)
  alter vss1 dc = $&level
  let level = supply*($s - 2*floor($s/2))
  alter vss0 dc = $&level
  op
  let pullup = 1e9*(i(vtile{$s}) - i(vtone{$s}))
  echo pullup{$s}_na = $&pullup
  if abs(pullup) > pullup_worst
    let pullup_worst = abs(pullup)
  end
end
echo "pullup_na = $&pullup_worst"

* SENSOR-ONLY ST
alter iiref dc = 1.01u
op
foreach s 0 1 2 3
  let vs_up[$s] = v(sense_t{$s}) - v(sens_s{$s})
  let is_up[$s] = i(vtone{$s})
end
alter iiref dc = 0.99u
op
foreach s 0 1 2 3
  let rs[$s] = (vs_up[$s] - v(sense_t{$s}) + v(sens_s{$s}))/(is_up[$s] - i(vtone{$s}))
end
alter iiref dc = 1u
let t_lo = t_op - 1
let t_hi = t_op + 1
dc temp $&t_lo $&t_hi 1
foreach s 0 1 2 3
  let vs = v(sense_t{$s}) - v(sens_s{$s})
  let is = i(vtone{$s})
  let st[$s] = (vs[2] - vs[0])/2 - rs[$s]*(is[2] - is[0])/2
  let st_mv = -1000*st[$s]
  echo st_sensor{$s}_mv_per_k = $&st_mv
end

* CROSSTALK AND LINE COUPLING, SEL = 1
alter vsel dc = $&supply
foreach i 0 1 2 3
  let level = supply*floor($i/2)
  alter vss1 dc = $&level
  let level = supply*($i - 2*floor($i/2))
  alter vss0 dc = $&level
  op
  * the selected sensor's own 0.5 K tone
  let tone_amp = abs(0.5*st[$i])
  alter vtone{$i} acmag = $&tone_amp
  alter vtone{$i} acphase = 180
  ac lin 1 1k 1k
  let own = mag(v(out))
  alter vtone{$i} acmag = 0
  * its own aggressor alone: line coupling
  alter vagg{$i} acmag = $&agg_amp
  ac lin 1 1k 1k
  let line = 1000*(mag(v(out))/own)*0.5/0.04
  alter vagg{$i} acmag = 0
  echo line{$i}_mk_per_ff = $&line
  if line > line_worst
    let line_worst = line
  end
  * each unselected sensor's tone with its aggressor
  foreach j 0 1 2 3
    if $j <> $i
      let tone_amp = abs(0.5*st[$j])
      alter vtone{$j} acmag = $&tone_amp
      alter vtone{$j} acphase = 180
      alter vagg{$j} acmag = $&agg_amp
      ac lin 1 1k 1k
      let xt = 100*mag(v(out))/own
      alter vtone{$j} acmag = 0
      alter vagg{$j} acmag = 0
      echo crosstalk{$i}_{$j}_pct = $&xt
      if xt > xt_worst
        let xt_worst = xt
      end
    end
  end
end
echo "crosstalk_pct = $&xt_worst"
echo "line_mk_per_ff = $&line_worst"
.endc
.end
