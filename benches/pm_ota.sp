* pm_ota -- phase margin and loop gain of the band-pass loop, each sensor, codes 0 and 63, both SEL modes, in and after the settle phase
* The whole read-out runs with the four sensors on their lines, the selected one on the
* buses; the loop is broken at VN between the array and the OTA's input. The loop has no
* DC path through C2, so loop_gain_db is the in-band peak of |T|. The settle timer's output
* is left to itself and the logic's input STLD is driven: each case runs after the settle
* phase (STLD high), sensor 0's cases in it too (STLD low), and pm_deg is the worst of all.
.include cells/chott.spice
.option gmin=1e-15
.param code=0 sel=0
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo out vn vn_ota stlt stld chott_channel
Vprb  vn_ota vn dc 0 ac 0
Iprb  0 vn_ota dc 0 ac 0
Vstld stld 0 {vdd}

.control
set loop_input = vn_ota
set loop_return = vn
set phases = ( 1 2 )
.endc
.include benches/loop_gain.inc
.end
