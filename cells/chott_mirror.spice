* chott_mirror -- block 1: low-voltage cascode PMOS mirror, 1 uA in, 20 nA out (1:50)
* Every device is one unit, pfet_01v8 W=0.42 L=20 at 20 nA (1 uA/square: gm/ID 10 /V,
* Vdsat 0.16 V, tables/gmid_pfet_01v8.txt), 50 in parallel at the input and one at the
* output, so the ratio holds over temperature: a stack of five W=1 L=10 units drifted
* 160 ppm/K against its parallel input, this holds 0.03 ppm/K without mismatch, extracted
* (design notes).
* The cascodes are pfet_01v8_lvt units of the same size with their gates on VBP too: the
* lvt VSG is about 0.39 V lower (tables/gmid_pfet_01v8_lvt.txt), which keeps each main
* device at VSD near 0.4 V, over twice its Vdsat, without a second bias branch (two
* stacked VSG do not fit 1.62 V at 0 C).
* VBP is the diode node and is also the IREF pin; the tails of blocks 3 and 5 are the
* same unit mirrored from it, so they scale with IREF and share its temperature law.
* Drawn as a common-centroid row pair, one unit a column, the output in the centre. Each
* source and drain is 0.36 um of diffusion under one licon row (0.151 um2, 1.56 um): a
* tap bar splits the main drain from the cascode source, as LU.3 wants a tap within
* 15 um of every source and drain.
.subckt chott_mirror VDD VBP ISNS

* INPUT: 50 units in parallel carry 1 uA; mult draws each unit's own mismatch
XMI  xi   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 m=50 mult=50 ad=0.151 as=0.151 pd=1.56 ps=1.56
XMIC VBP  VBP xi  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 m=50 mult=50 ad=0.151 as=0.151 pd=1.56 ps=1.56

* OUTPUT: one unit carries 20 nA into the sensor
XMO  xo   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.151 as=0.151 pd=1.56 ps=1.56
XMOC ISNS VBP xo  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.151 as=0.151 pd=1.56 ps=1.56
.ends chott_mirror
