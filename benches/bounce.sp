* bounce -- tile ground bounce of 0.5 mV at 1 kHz, tone off, as an equivalent temperature
* Each sensor in turn is selected and its tile ground moves against VSS, which takes its
* source and the start of its Kelvin line with it. The output at 1 kHz is divided by the
* gain from that sensor's tone source to OUT and by its sensor-only ST; worst of codes 0
* and 63 and of the four sensors.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=1
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott
.include benches/sensor_st.inc

.control
setplot const
let bounce_worst = 0
let gain_tone = 0
let out_bounce = 0
let level = 0
let st_now = 0

foreach s 0 1 2 3
  * SELECT SENSOR
  let level = supply*floor($s/2)
  alter vss1 dc = $&level
  let level = supply*($s - 2*floor($s/2))
  alter vss0 dc = $&level
  let st_now = st_sensor{$s}

  foreach code 0 63
    let level = supply*floor($code/63)
    foreach bit 0 1 2 3 4 5
      alter vd{$bit} dc = $&level
    end
    alter vtile{$s} ac = 0.5m
    alter vtone{$s} ac = 0
    ac lin 1 1k 1k
    let out_bounce = mag(v(out))
    alter vtile{$s} ac = 0
    alter vtone{$s} ac = 1
    ac lin 1 1k 1k
    let gain_tone = mag(v(out))
    alter vtone{$s} ac = 0
    let mk = 1000*out_bounce/(gain_tone*st_now)
    echo bounce{$s}_code{$code}_mk = $&mk
    if mk > bounce_worst
      let bounce_worst = mk
    end
  end
end
echo "bounce_mk = $&bounce_worst"
.endc
.end
