* chott_sense -- block 2: diode-connected nfet_01v8 temperature sensor, 20 nA
* Body is tied to the source inside the cell, so a tone in series with SENS_S moves
* the whole device. W/L = 10 at 20 nA puts it at gm/ID ~ 25 /V (IC ~ 0.02,
* tables/gmid_nfet_01v8.txt): |ST| 1.34 mV/K at every corner with 0.03% nonlinearity
* (st bench). L = 4 um keeps 1/f noise and curvature low; 8 fingers of 5 um give a
* 13 x 8 um device that fits a filler row.
.subckt chott_sense SENSE SENS_S
XM1 SENSE SENSE SENS_S SENS_S sky130_fd_pr__nfet_01v8 W=40 L=4 nf=8
+ ad=10 as=10.4 pd=4 ps=14.2
.ends chott_sense
