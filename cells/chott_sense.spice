* chott_sense -- block 2: diode-connected nfet_01v8 temperature sensor, 20 nA
* Body is tied to the source inside the cell, so a tone in series with SENS_S moves
* the whole device. W/L = 10 at 20 nA (0.5 nA/um) puts it deep in weak inversion,
* gm/ID 26 /V (tables/gmid_nfet_01v8.txt, W=5 L=4): |ST| 1.346 mV/K at every corner
* with 0.024% nonlinearity (st bench). L = 4 um keeps 1/f noise and curvature low;
* eight fingers of 5 um, about 40 x 5 um of gate and diffusion before layout, inside the
* 250 um2 filler budget.
.subckt chott_sense SENSE SENS_S
XM1 SENSE SENSE SENS_S SENS_S sky130_fd_pr__nfet_01v8 W=40 L=4 nf=8
+ ad=10 as=10.4 pd=4 ps=14.2
.ends chott_sense
