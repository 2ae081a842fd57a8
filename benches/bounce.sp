* bounce -- tile ground bounce of 0.5 mV at 1 kHz, tone off, as an equivalent temperature
* SENS_S and SENS_REF both sit on the tile's ground, which moves against VSS. The output
* at 1 kHz is divided by the tone-source-to-OUT gain and the sensor-only ST; worst of
* codes 0 and 63.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=1
.include benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out chott
Vtile sens_ref 0 dc 0 ac 0.5m
Vtone sens_s sens_ref dc 0 ac 0
.include benches/sensor_st.inc

.control
setplot const
let bounce_worst = 0
let gain_tone = 0
let out_bounce = 0
let code = 0

while code < 64
  alterparam code = $&code
  reset
  alter vtile ac = 0.5m
  alter vtone ac = 0
  ac lin 1 1k 1k
  let out_bounce = mag(v(out))
  alter vtile ac = 0
  alter vtone ac = 1
  ac lin 1 1k 1k
  let gain_tone = mag(v(out))
  let mk = 1000*out_bounce/(gain_tone*st_sensor)
  echo bounce_code{$&code}_mk = $&mk
  if mk > bounce_worst
    let bounce_worst = mk
  end
  let code = code + 63
end
echo "bounce_mk = $&bounce_worst"
.endc
.end
