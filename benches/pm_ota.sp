* pm_ota -- phase margin and loop gain of the band-pass loop, codes 0 and 63, both SEL modes
* The whole channel runs with the sensor attached; the loop is broken at VN between the
* array and the OTA's input. The loop has no DC path through C2, so loop_gain_db is the
* in-band peak of |T|.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=0
.include benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out out vn vn_ota chott_channel
Vsens sens_s 0 0
Vref  sens_ref 0 0
Vprb  vn_ota vn dc 0 ac 0
Iprb  0 vn_ota dc 0 ac 0

.control
set loop_input = vn_ota
set loop_return = vn
.endc
.include benches/loop_gain.inc
.end
