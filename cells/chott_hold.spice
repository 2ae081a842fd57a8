* chott_hold -- power-on, park-release and settle-phase timers
.subckt chott_hold VDD VSS VBP PDI PARK RSTI PORD HOLDD STLT

* BIAS CHAIN
* eight mirror units in series from VBP: 2.5 nA, the block's whole idle current with the
* 0.5 nA below; PD takes VBP to VDD and stops it
XMB1  b1   VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2  b2   VBP b1  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB3  b3   VBP b2  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB4  b4   VBP b3  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB5  b5   VBP b4  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6  b6   VBP b5  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB7  b7   VBP b6  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB8  nd   VBP b7  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nd: five units in parallel at 0.5 nA each, deep weak inversion as in the band-pass
XMND  nd   nd  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit: 0.5 nA into the PMOS diode
XMS   pb   nd  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pb: five mirror units at 0.1 nA each, so every timer source is one unit at 0.1 nA. The
* mirror's unit keeps the spread of t_B near 6% sigma; shorter units would charge pb faster
* after PD but match worse
XMPB  pb   pb  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=5 mult=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TIMER A: POWER-ON
* 0.1 nA into two 4.2 um units (76 fF): PORD about 0.6 ms after a fast ramp and 0.9 ms
* after PD falls, where pb first comes down from near VDD
XMPA  ta   pb  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCA   ta   VSS sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 m=2 mult=2
* clear: L = 1 injects 20 mV below VSS at release, where L = 4 injected 80 mV
XNA   ta   PDI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* threshold: long L limits the through-current while ta crosses slowly
XA1P  xa   ta  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1N  xa   ta  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 9 fF to VDD holds xa up while a fast ramp outruns the weak PMOS: without it PORD rose
* 55 mV above VDD/2 in a 10 us ramp at ss, 0 C
XCAX  xa   VDD sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* output: L = 0.5, since at L = 0.15 each output leaked 0.24 nA in power-down at tt
XA2P  PORD xa  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2N  PORD xa  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TIMER B: PARK RELEASE TO RESET RELEASE
* 0.1 nA into seven 4.2 um units (265 fF): 1.65 ms at tt, at least 1 ms with the corners,
* crossings and mismatch. A 4.2 um plate moves 4.5% with the kit's edge term, a 1.05 um
* unit 25%
XMPH  th   pb  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCH   th   VSS sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 m=7 mult=7
XNH   th   PARK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* threshold: L = 4, as the feedback below cuts the crossing short; its smaller gate couples
* less of a still rising supply into th
XH1P  xh   th  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1N  xh   th  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* feedback: takes th to VDD once xh falls, which ends the first stage's through-current
* (it drew nA for ms while th crawled up to VDD - |Vtp|); PARK's clear overrides it. Timer
* A has none: a lagging xa let it latch PORD high in a 10 us ramp at ff, 1.62 V, 70 C
XHF   th   xh  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCHX  xh   VDD sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XH2P  HOLDD xh VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XH2N  HOLDD xh VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TIMER S: SETTLE PHASE
* 0.1 nA into 4.2 um units: t_S is about 0.22 ms a unit, 24 units about 5.4 ms at tt, so
* the phase holds four whole cycles or more once its rest has settled
XMPS  ts   pb  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCS   ts   VSS sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 m=24 mult=24
XNS   ts   RSTI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P  xs   ts  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1N  xs   ts  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSF   ts   xs  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCSX  xs   VDD sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XS2P  STLT xs  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2N  STLT xs  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends chott_hold
