* chott_sense -- block 2: diode-connected nfet_01v8 temperature sensor, 20 nA
* Body is tied to the source inside the cell, so a tone in series with SENS_S moves
* the whole device. W/L = 10 at 20 nA (0.5 nA/um) puts it deep in weak inversion,
* gm/ID 26 /V (tables/gmid_nfet_01v8.txt, W=5 L=4): |ST| 1.346 mV/K at every corner
* with 0.024% nonlinearity (st bench). L = 4 um keeps 1/f noise and curvature low.
* Drawn as two rows of four 5 um fingers sharing one gate-contact strip, drains inside,
* sources outside, in a p-tap ring on SENS_S: 18.9 x 12.1 um, 229 um2 of the 250 um2
* filler budget (one row of eight: 36.0 x 6.8 um, 243 um2, too long for a filler gap).
.subckt chott_sense SENSE SENS_S
* junctions as drawn: 0.29 um strips, 4 drains and 6 sources of 5 um, perimeters
* with the gate edge (permod = 1), as the extraction gives them
XM1 SENSE SENSE SENS_S SENS_S sky130_fd_pr__nfet_01v8 W=40 L=4 nf=8
+ ad=5.8 as=8.7 pd=42.32 ps=63.48
.ends chott_sense
