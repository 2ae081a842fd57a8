* pm_buf -- phase margin and loop gain of the output buffer, each sensor, codes 0 and 63, both SEL modes
* The whole channel runs with the pad load (10 pF, 10 MOhm); the loop is broken between
* OUT and the buffer's inverting input FB.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=0
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo fb vn vn stld stld chott_channel
Vprb  fb out dc 0 ac 0
Iprb  0 fb dc 0 ac 0

.control
set loop_input = fb
set loop_return = out
set phases = ( 0 )
.endc
.include benches/loop_gain.inc
.end
