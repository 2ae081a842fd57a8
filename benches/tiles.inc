* the four tiles: each sensor macro on its own tile ground, with its temperature tone (SIN)
* and temperature step (PWL) in series with its source, and 1 mm of shielded line to the
* read-out's SENSE_i and SENS_REF_i. Every source starts at 0 (no tone, no step, tile
* grounds on VSS, aggressors low); a deck puts its tones, steps and aggressors on by alter
* (@vtone0[sin], @vstep0[pwl], @vagg0[pulse]) and says which is on which sensor.

* LINE MODEL
* 1 mm of SENSE on met2, 0.3 um wide (0.125 Ohm/sq: 417 Ohm), inside its own Kelvin line as
* a shield (met1 and met3 planes, met2 walls: 0.2 pF from SENSE, 25 Ohm along it, 0.3 pF to
* the substrate). AGG is a net that switches with the tone; the rule holds the sum of its
* coupling to SENSE, along the sensor and the line, at 0.04 fF.
.subckt chott_line SENSE_TILE REF_TILE SENSE_MACRO REF_MACRO AGG VSS
RS1 SENSE_TILE s1 139
RS2 s1 s2 139
RS3 s2 SENSE_MACRO 139
CS1 s1 r1 0.1p
CS2 s2 r2 0.1p
RR1 REF_TILE r1 8.3
RR2 r1 r2 8.3
RR3 r2 REF_MACRO 8.3
CR1 r1 VSS 0.15p
CR2 r2 VSS 0.15p
CAGG AGG s1 0.04f
.ends chott_line

* TILE 0
Vtile0  tile0   0     dc 0
Vtone0  sens_s0 step0 dc 0 ac 0 sin(0 0 1k)
Vstep0  step0   tile0 dc 0 pwl(0 0 1 0)
Xsense0 sense_t0 sens_s0 chott_sense
Xline0  sense_t0 tile0 sense0 sens_ref0 agg0 0 chott_line
Vagg0   agg0    0     dc 0 pulse(0 0 0 5n 5n 1 2)

* TILE 1
Vtile1  tile1   0     dc 0
Vtone1  sens_s1 step1 dc 0 ac 0 sin(0 0 1k)
Vstep1  step1   tile1 dc 0 pwl(0 0 1 0)
Xsense1 sense_t1 sens_s1 chott_sense
Xline1  sense_t1 tile1 sense1 sens_ref1 agg1 0 chott_line
Vagg1   agg1    0     dc 0 pulse(0 0 0 5n 5n 1 2)

* TILE 2
Vtile2  tile2   0     dc 0
Vtone2  sens_s2 step2 dc 0 ac 0 sin(0 0 1k)
Vstep2  step2   tile2 dc 0 pwl(0 0 1 0)
Xsense2 sense_t2 sens_s2 chott_sense
Xline2  sense_t2 tile2 sense2 sens_ref2 agg2 0 chott_line
Vagg2   agg2    0     dc 0 pulse(0 0 0 5n 5n 1 2)

* TILE 3
Vtile3  tile3   0     dc 0
Vtone3  sens_s3 step3 dc 0 ac 0 sin(0 0 1k)
Vstep3  step3   tile3 dc 0 pwl(0 0 1 0)
Xsense3 sense_t3 sens_s3 chott_sense
Xline3  sense_t3 tile3 sense3 sens_ref3 agg3 0 chott_line
Vagg3   agg3    0     dc 0 pulse(0 0 0 5n 5n 1 2)

