* pm_buf -- phase margin and loop gain of the output buffer, codes 0 and 63, both SEL modes
* The whole channel runs with the pad load (10 pF, 10 MOhm); the loop is broken between
* OUT and the buffer's inverting input FB.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=0
.include benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out fb vn vn chott_channel
Vsens sens_s 0 0
Vref  sens_ref 0 0
Vprb  fb out dc 0 ac 0
Iprb  0 fb dc 0 ac 0

.control
set loop_input = fb
set loop_return = out
.endc
.include benches/loop_gain.inc
.end
