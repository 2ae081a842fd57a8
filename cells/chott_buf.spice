* chott_buf -- block 5: two-input unity-gain output buffer, 10 pF || 10 MOhm load
* Two-stage Miller amplifier: two lvt PMOS input pairs share one NMOS mirror load (node
* mirror is its diode, node first the first-stage output). FB is the inverting input of
* both pairs and is tied to OUT in the top cell. SEL = 0 buffers SENSE (DC read for
* trim), SEL = 1 buffers BPO. SEL steers the one tail current into one pair and parks
* the FB gate of the other pair at VDD: the idle pair carries about 1 pA, and OUT no
* longer reaches SENSE through its gate and well capacitance (< 2e-5 at 1 kHz, 8e-4 with
* the gate on FB). Every current is a unit of chott_mirror (pfet_01v8 W=0.42 L=20 at
* VBP, 20 nA). The tail is not cascoded: at ss_cold, 1.62 V, BPO at 0.545 V needs 0.62 V
* of VSG and switch above it, and an lvt cascode would keep under 50 mV of VSD - Vdsat.
* The n side is lvt: with SENSE at 0.275 V (ff_hot) the pair's drains must sit at
* 0.35 V.
.subckt chott_buf VDD VSS SENSE BPO FB SEL SELB OUT VBP PD

* TAIL: 10 units, 200 nA; VSD - Vdsat 0.29 V at ss_cold with BPO at 0.545 V
XTAIL    tail     VBP  VDD  VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 m=10 mult=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STEERING: lvt switches, VSG 0.62 V at least (ff_hot) when on; 3..15 mV drop at 200 nA
XSTEERA  source_a SEL  tail VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTEERB  source_b SELB tail VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FB GATES: the pass nfet (VGS >= 1.07 V at ss_cold) feeds the active pair; the pull-up
* parks the idle pair's gate at VDD. Only gates hang on them, so minimum W at L = 0.5.
XPASSA   gate_a   SELB FB   VSS sky130_fd_pr__nfet_01v8     W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPARKA   gate_a   SELB VDD  VDD sky130_fd_pr__pfet_01v8     W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPASSB   gate_b   SEL  FB   VSS sky130_fd_pr__nfet_01v8     W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPARKB   gate_b   SEL  VDD  VDD sky130_fd_pr__pfet_01v8     W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIRS: 100 nA per device, gm/ID 14.5 (ff_hot) .. 17.2 /V (ss_cold), moderate
* inversion (tables/gmid_pfet_01v8_lvt.txt, W=8 L=8), gm 1.4..1.7 uS. W/L = 1 lifts VSG
* to 0.33 V at ff_hot, so the SENSE device keeps VSD 0.25 V; L = 8 for first-stage gain
* 55..70. SENSE sees 0.13 pF when idle.
XINA     first    SENSE  source_a source_a sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFBA     mirror   gate_a source_a source_a sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XINB     first    BPO    source_b source_b sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFBB     mirror   gate_b source_b source_b sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOAD: gm/ID 22.4..25.6 /V (tables/gmid_nfet_01v8_lvt.txt, W=4 L=4), VGS 0.35 (ff_hot)
* .. 0.44 V (ss_cold); L = 4 for gain, and W/L = 1 keeps the gate area (and the mirror
* pole's capacitance) small
XDIODE   mirror   mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD    first    mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE: 2.4 uA, gm/ID 22..25 /V (tables/gmid_nfet_01v8_lvt.txt, W=10 L=3), gm
* 54..62 uS puts the output pole (10 pF) at 0.9 MHz; VGS within 10 mV of the diode's
* (systematic offset < 0.2 mV); L = 3 for A2 ~ 100
XDRIVER  OUT      first  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=3 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 125 units, 2.5 uA: the driver's current plus the load's 55 nA at 0.545 V; VSD - Vdsat
* 0.18 V (source) and 0.57 V (cascode) at ss_cold
XSOURCE  cascode  VBP    VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=20 m=125 mult=125 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCASCODE OUT      VBP cascode VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 m=125 mult=125 ad=0.12 as=0.12 pd=1.42 ps=1.42

* COMPENSATION: Cc = 1.37 pF sets the unity-gain frequency to 160 kHz; Rz = 94 kOhm,
* above 1/gm2 (17..19 kOhm), puts the zero in the left half plane at 1.5 MHz (PM +4..5
* deg)
XNULL    first    miller VSS sky130_fd_pr__res_high_po W=0.35 L=100
* bottom plate (c1, met3) on the driven OUT
XMILLER  miller   OUT sky130_fd_pr__cap_mim_m3_1 W=26 L=26

* POWER-DOWN: with VBP at VDD every current here stops, and OUT is pulled to VSS
XPDO     OUT      PD   VSS  VSS sky130_fd_pr__nfet_01v8     W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends chott_buf
