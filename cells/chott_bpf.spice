* chott_bpf -- block 3: two-stage Miller OTA with replica-biased pseudo-resistors and a settle phase
.subckt chott_bpf VDD VSS VCM VN VP BPO VBP RSTB PDB PL PARK STL

* FIRST STAGE
* tail: 50 mirror units, 1 uA; a single long-L device leaves 0.5 V headroom at ss_cold
XMT   cs   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 m=50 mult=50 ad=0.12 as=0.12 pd=1.42 ps=1.42
* input pair: lvt, well on cs; 12.5 nA/um at L = 4 is weak inversion (gm/ID 17 /V,
* tables/gmid_pfet_01v8_lvt.txt); L = 2 had gds 0.25 uS and left A0 at 80 dB
XMP1  o1n  VN  cs  cs  sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=8 ad=10 as=10.4 pd=4 ps=14.2
XMP2  o1   VP  cs  cs  sky130_fd_pr__pfet_01v8_lvt W=40 L=4 nf=8 ad=10 as=10.4 pd=4 ps=14.2
* load mirror: L = 20 at 125 nA/um (gm/ID 12.5 /V, Vdsat 0.14 V, tables/gmid_nfet_01v8.txt),
* so its 1/f noise referred to the input falls as 1/L^2: 0.40 uV/rtHz at 1 kHz against
* 0.59 at L = 8 (scratch .noise at tt). Its VGS, 0.67 V at tt, still leaves the input
* pair 0.13 V of VSD at ff_hot.
XMN1  o1n  o1n VSS VSS sky130_fd_pr__nfet_01v8     W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2  o1   o1n VSS VSS sky130_fd_pr__nfet_01v8     W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE
* driver: three load units at 1.5 uA, the load's current density, so o1 rests at the
* load's VGS and the first stage stays symmetric; a W = 12, L = 8 driver left o1 60 mV
* low, which cost the common-mode rejection (bounce 38 mK at ff_hot)
XMN3  d2   o1  VSS VSS sky130_fd_pr__nfet_01v8     W=4 L=20 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS cascode lifts the stage's output resistance; W = 24 at L = 1 keeps its VGS low
* (tables/gmid_nfet_01v8.txt, W=4 L=1)
XMN4  BPO  vbn d2  VSS sky130_fd_pr__nfet_01v8     W=4 L=1 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascoded current source: 75 mirror units, 1.5 uA, lvt cascode at VBP as in block 1
XMS   s2   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 m=75 mult=75 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSC  BPO  VBP s2  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 m=75 mult=75 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Miller capacitor: 0.3 pF sets GBW ~ 2.6 MHz with the pair's 8.5 uS; fH from SENSE to
* BPO 54 to 57 kHz
XCC   o1   BPO sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* CASCODE BIAS
* five mirror units, 100 nA, into a W/L 0.01 diode (four L = 10 units in series):
* vbn ~ 0.8 V holds the driver at VDS 0.28 V, 0.13 V above its Vdsat
XMBN  vbn  VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 m=5 mult=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBD1 vbn  vbn nb  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBD2 nb   vbn nc  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBD3 nc   vbn nd2 VSS sky130_fd_pr__nfet_01v8     W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBD4 nd2  vbn VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PSEUDO-RESISTOR BIAS
* 10 nA: two mirror units in series
XMB1  b1   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2  nd   VBP b1  VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nd: the diode, ten W=1 L=10 units in parallel at 1 nA each, deep weak inversion
* (tables/gmid_nfet_01v8.txt); every current below is a unit ratio from it
XMND  nd   nd  VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=10 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference sink at yr: 0.2 nA, five units in series against the diode's ten in parallel
XMK1  yr   nd  k1  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2  k1   nd  k2  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3  k2   nd  k3  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4  k3   nd  k4  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK5  k4   nd  VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.1 nA source into vg: ten units in series sink from a PMOS diode, mirrored 1:1
XML1  PL   nd  l1  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2  l1   nd  l2  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML3  l2   nd  l3  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4  l3   nd  l4  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML5  l4   nd  l5  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6  l5   nd  l6  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML7  l6   nd  l7  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML8  l7   nd  l8  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML9  l8   nd  l9  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML10 l9   nd  VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS diode of the 0.1 nA, a mirror unit; PL is a port, chott_mux mirrors it for the
* SENS_REF pull-up
XMPD  PL   PL  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPL  vg   PL  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* replica, not a diode: at ff_hot the lvt device needs under 0 V of VSG for 0.1 nA and a
* diode would leave saturation; W/L 20 in deep weak inversion, source and well on VCM,
* drain held low at yr
XMR   yr   vg  VCM VCM sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* common gate: carries the 0.1 nA difference and turns the replica's current error into
* vg; ~800 times below the diode's current density it holds yr at 0.16 to 0.19 V, 0.3 V
* of VSD for the replica. The loop through vg crosses over near 8 kHz with 73.6 to 75.5 deg
* of margin over the corners (design notes).
XMCG  vg   nd  yr  VSS sky130_fd_pr__nfet_01v8     W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* PSEUDO-RESISTORS
* seven lvt units W=0.42 L=10 in series act as one W/L = 0.006 device: 1/3300 of the
* replica by size, ~50 fA forward current at tt (narrow devices conduct more than their
* W/L), ~0.5 TOhm, fL 3.7 to 14.6 Hz with C2 over the corners. The well is the middle node
* f4: a well on BPO put the VN diffusion's junction (0.8 fF) beside C2.
XMF1  VN   vg  f1  f4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF2  f1   vg  f2  f4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF3  f2   vg  f3  f4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF4  f3   vg  f4  f4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF5  f4   vg  f5  f4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF6  f5   vg  f6  f4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF7  f6   vg  BPO f4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the same stack on the + side
XMG1  VP   vg  g1  g4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG2  g1   vg  g2  g4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG3  g2   vg  g3  g4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG4  g3   vg  g4  g4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG5  g4   vg  g5  g4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG6  g5   vg  g6  g4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG7  g6   vg  VCM g4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SETTLE BIAS
* two copies of the replica loop, one for each settle stack's gate, so vg never moves
* their own 0.1 nA PMOS diode, pc, as XML1..10 and XMPD: on PL their three units slowed PL's
* return from VDD after power-down, and vg's with it
XSL1  pc   nd  p1  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL2  p1   nd  p2  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL3  p2   nd  p3  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL4  p3   nd  p4  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL5  p4   nd  p5  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL6  p5   nd  p6  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL7  p6   nd  p7  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL8  p7   nd  p8  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL9  p8   nd  p9  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL10 p9   nd  VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPD  pc   pc  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* P side, vr: as XMPL, XMR, XMCG and XMK1..5. The copy replica is 14 units of the P
* stacks' own W=1 L=1 shape, so a stack's conductance is the loop's 0.1 nA over
* (14 x 3) Vt with no shape factor between them
XSPL  vr   pc  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR   ys   vr  VCM VCM sky130_fd_pr__pfet_01v8_lvt W=1 L=1 m=14 mult=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCG  vr   nd  ys  VSS sky130_fd_pr__nfet_01v8     W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XSK1  ys   nd  q1  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK2  q1   nd  q2  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK3  q2   nd  q3  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK4  q3   nd  q4  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSK5  q4   nd  VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* N side, vrn: the same loop mirrored. Its replica is 81 lvt nfet units W=1 L=1 in an
* isolated p-well on VCM (deep n-well on VDD), as are the N stacks; against the stacks'
* twelve W=0.42 L=1 units in series it sets each N stack to about 5% of a P stack
XNR   yn   vrn VCM VCM sky130_fd_pr__nfet_01v8_lvt W=1 L=1 m=81 mult=81 ad=0.29 as=0.29 pd=2.58 ps=2.58
* common gate on VBP: some 1e5 times below the mirror unit's current density it holds yn
* about 0.4 V under VDD
XNCG  vrn  VBP yn  VDD sky130_fd_pr__pfet_01v8     W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 0.2 nA source at yn: two units of the pc diode
XNS   yn   pc  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.1 nA sink from vrn: ten nd units in series, as XML1..10
XNK1  vrn  nd  n1  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK2  n1   nd  n2  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK3  n2   nd  n3  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK4  n3   nd  n4  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK5  n4   nd  n5  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK6  n5   nd  n6  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK7  n6   nd  n7  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK8  n7   nd  n8  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK9  n8   nd  n9  VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK10 n9   nd  VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF on vr: the P stacks' gates stay at AC ground in the phase, and the charge of vs at
* the phase's start moves vr less; vrn has the N replica's 81 gates
XSC   vr   VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* SETTLE STACKS
* in parallel with the pseudo-resistors during the settle phase (STL high), fL 100 to
* 400 Hz with C2. A PMOS stack alone conducts exponentially only while BPO is above VN,
* and below it no more than its forward current, so a step down slews at fL x Vt (20 to
* 30 mV/ms). An NMOS stack beside it at about 5% of its conductance conducts
* exponentially the other way; so small a share leaves the 0.5 K tone's rectified offset
* within a few mV of the pseudo-resistors' own, so the phase settles near where BPO rests
* after it. The N stacks are twelve short units, not three of L = 4: the long units'
* channel charge lifted the 1 kHz gain in the phase by 0.9% (design notes). Each P stack
* is three lvt units, and each stack sits in its own well on VCM (the N ones in an
* isolated p-well), so no node floats once it is off and neither end has a biased junction
XSF1  VN   vs  sf1 VCM sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF2  sf1  vs  sf2 VCM sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF3  sf2  vs  BPO VCM sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1  VN   vsn nf1  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF2  nf1  vsn nf2  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF3  nf2  vsn nf3  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF4  nf3  vsn nf4  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF5  nf4  vsn nf5  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF6  nf5  vsn nf6  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF7  nf6  vsn nf7  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF8  nf7  vsn nf8  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF9  nf8  vsn nf9  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF10 nf9  vsn nf10 VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF11 nf10 vsn nf11 VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF12 nf11 vsn BPO  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* their twins on the + side, so each gate's edge reaches VN and VP alike
XSG1  VP   vs  sg1 VCM sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG2  sg1  vs  sg2 VCM sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG3  sg2  vs  VCM VCM sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNG1  VP   vsn ng1  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG2  ng1  vsn ng2  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG3  ng2  vsn ng3  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG4  ng3  vsn ng4  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG5  ng4  vsn ng5  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG6  ng5  vsn ng6  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG7  ng6  vsn ng7  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG8  ng7  vsn ng8  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG9  ng8  vsn ng9  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG10 ng9  vsn ng10 VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG11 ng10 vsn ng11 VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNG12 ng11 vsn VCM  VCM sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate switches: while STL is high vs follows vr and vsn follows vrn; at the phase's end vs
* goes to VDD and vsn to VSS on limited currents (a mirror unit, 20 nA, and an nd unit,
* 1 nA), so the gates' edges, some 2 and 15 us long, put no spike on VCM and vg through
* the stacks' gate capacitance
XSP   vs   STL vr  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSUB  su   VBP VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU   vs   STL su  VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP   vsn  STL vrn VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDB  sd   nd  VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND   vsn  stlb sd VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* STL inverted here
XSIN  stlb STL VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSIP  stlb STL VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET
* While RSTB is low, VN, VP, the middle nodes of both stacks and BPO are pinned to VCM, and
* no loop closes around the OTA.
* VN and VP: lvt PMOS in a well on VCM with the source on VCM, so no junction is biased;
* off, the gate is at VDD (VSG -1.3 V) and VDS is near 0: under 0.1 fA into VN, 0.2% of a
* stack's g Vt (rst_leak). On, 0.5 MOhm at ss_cold settles VN in microseconds. Equal
* switches on nodes of equal capacitance (895 units each) inject equal charge, which the
* pair sees as common mode.
XRN   VN   RSTB VCM VCM sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP   VP   RSTB VCM VCM sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* middle nodes: f4 and g4 carry the stacks' wells, about 55 fF each, mostly gate to bulk on
* vg, and empty into VN over the stack's own tens of ms; minimum lvt switches, f4 moves
* 1.7 mV at release (0.1 fC)
XRF   f4   RSTB VCM VCM sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRG   g4   RSTB VCM VCM sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* BPO: the open-loop OTA drives up to 1.5 uA into it while pinned, and BPO returns to the
* level it holds when VN is freed, so an nfet: 1.2 kOhm at ss_cold (1.8 mV at 1.5 uA)
XRO   BPO  rsto VCM VSS sky130_fd_pr__nfet_01v8     W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* first stage's output held on its mirror's diode with BPO: the open-loop OTA then sits
* balanced instead of at a rail, so BPO starts from its small-signal state and does not
* overshoot at release, and VCM carries only the second stage's mismatch current
XRC   o1   rsto o1n VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* BPO's gate is RSTB inverted three times at L = 1.5 um: BPO is freed 1.9 to 3.4 ns after
* VN and VP (2.3 ns or more with a 1 ns RC edge on RSTB)
XRD1N rstd RSTB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD1P rstd RSTB VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD2N rste rstd VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD2P rste rstd VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD3N rsto rste VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD3P rsto rste VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN AND POWER-ON PARK
* VBP to VDD while PDB is low: the reference current goes to VDD, and every mirror, tail and
* source built on VBP stops, the pseudo-resistor bias with them (10 nA into nd)
XPV   VBP  PDB  VDD VDD sky130_fd_pr__pfet_01v8     W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vg parked at VCM while PARK is high (power-down and the power-on hold): from VCM it has
* at most 0.19 V to travel to rest (0.31 V at ss_cold to 0.68 V at ff_hot), 0.6 ms on
* 0.1 nA into the stacks' 0.33 pF. nfet at L = 4: off, its gate sits 0.3 V or more below
* both ends, 0.07 pA at ff_hot through its drain junction (rst_leak)
XPG   vg   PARK VCM VSS sky130_fd_pr__nfet_01v8     W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the settle bias parked alike
XPS   vr   PARK VCM VSS sky130_fd_pr__nfet_01v8     W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPN   vrn  PARK VCM VSS sky130_fd_pr__nfet_01v8     W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PL and pc start at VDD after a supply ramp or power-down, and their own 0.1 nA would take
* 2 to 4 ms to bring them down to their diodes' level. While PARK is high an nd unit adds
* 1 nA to each, so both are near their level when the park ends, about 80 mV below it, and
* rise back on their diodes within a few 0.1 ms. nd is dead in power-down, so these draw
* nothing there. Off, the two switches in series on PL leak far under a pA at ff_hot
* (rst_leak), where one at L = 4 and 1.3 V leaked 0.7 pA
XPL1  plk  nd  VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL2  pls  PARK plk VSS sky130_fd_pr__nfet_01v8    W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL3  PL   PARK pls VSS sky130_fd_pr__nfet_01v8    W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC1  pck  nd  VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC2  pc   PARK pck VSS sky130_fd_pr__nfet_01v8    W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends chott_bpf
