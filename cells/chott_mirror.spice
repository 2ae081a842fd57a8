* chott_mirror -- block 1: low-voltage cascode PMOS mirror, 1 uA in, four 20 nA outputs (50:1:1:1:1)
* Every device is one unit, pfet_01v8 W=0.42 L=20 at 20 nA (1 uA/square: gm/ID 10 /V,
* Vdsat 0.16 V, tables/gmid_pfet_01v8.txt), 50 in parallel at the input and one at each
* output, so each ratio holds over temperature: a stack of five W=1 L=10 units drifted
* 160 ppm/K against its parallel input, one unit holds 0.03 ppm/K without mismatch,
* extracted (design notes).
* The cascodes are pfet_01v8_lvt units of the same size with their gates on VBP too: the
* lvt VSG is about 0.39 V lower (tables/gmid_pfet_01v8_lvt.txt), which keeps each main
* device at VSD near 0.4 V, over twice its Vdsat, without a second bias branch (two
* stacked VSG do not fit 1.62 V at 0 C).
* VBP is the diode node and is also the IREF pin; the tails of blocks 3 and 5 are the
* same unit mirrored from it, so they scale with IREF and share its temperature law.
* Every sensor keeps its own output whether selected or not, so a sensor change moves no
* current. Drawn as one row pair, one unit a column: 25 input units, the four outputs side
* by side in the centre, 25 input units, a dummy at each end. Each source and drain is
* 0.36 um of diffusion under one licon row (0.151 um2, 1.56 um): a tap bar splits the main
* drain from the cascode source, as LU.3 wants a tap within 15 um of every source and drain.
.subckt chott_mirror VDD VBP ISNS0 ISNS1 ISNS2 ISNS3

* INPUT: 50 units in parallel carry 1 uA; mult draws each unit's own mismatch
XMI   xi    VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 m=50 mult=50 ad=0.151 as=0.151 pd=1.56 ps=1.56
XMIC  VBP   VBP xi  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 m=50 mult=50 ad=0.151 as=0.151 pd=1.56 ps=1.56

* OUTPUTS: one unit each carries 20 nA into its sensor; the cascode holds xo near xi
XMO0  xo0   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.151 as=0.151 pd=1.56 ps=1.56
XMOC0 ISNS0 VBP xo0 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.151 as=0.151 pd=1.56 ps=1.56
XMO1  xo1   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.151 as=0.151 pd=1.56 ps=1.56
XMOC1 ISNS1 VBP xo1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.151 as=0.151 pd=1.56 ps=1.56
XMO2  xo2   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.151 as=0.151 pd=1.56 ps=1.56
XMOC2 ISNS2 VBP xo2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.151 as=0.151 pd=1.56 ps=1.56
XMO3  xo3   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.151 as=0.151 pd=1.56 ps=1.56
XMOC3 ISNS3 VBP xo3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.151 as=0.151 pd=1.56 ps=1.56
.ends chott_mirror
