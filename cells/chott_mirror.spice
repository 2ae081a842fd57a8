* chott_mirror -- block 1: low-voltage cascode PMOS mirror, 1 uA in, 20 nA out (1:50)
* Every device is one unit, pfet_01v8 W=0.42 L=20 at 20 nA (1 uA/square: gm/ID 10 /V,
* Vdsat 0.16 V, tables/gmid_pfet_01v8.txt), 50 in parallel at the input and one at the
* output, so the ratio holds over temperature: a stack of five W=1 L=10 units drifted
* 160 ppm/K against its parallel input, this holds 0.1 ppm/K (design notes).
* The cascodes are pfet_01v8_lvt units of the same size with their gates on VBP too: the
* lvt VSG is about 0.39 V lower (tables/gmid_pfet_01v8_lvt.txt), which keeps each main
* device at VSD near 0.4 V, over twice its Vdsat, without a second bias branch (two
* stacked VSG do not fit 1.62 V at 0 C).
* VBP is the diode node and is also the IREF pin; the tails of blocks 3 and 5 are the
* same unit mirrored from it, so they scale with IREF and share its temperature law.
.subckt chott_mirror VDD VBP ISNS

* INPUT: 50 units in parallel carry 1 uA
XMI  xi   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 m=50 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIC VBP  VBP xi  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 m=50 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT: one unit carries 20 nA into the sensor
XMO  xo   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOC ISNS VBP xo  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends chott_mirror
