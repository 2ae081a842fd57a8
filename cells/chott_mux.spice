* chott_mux -- block 6: sensor multiplexer, SENSE_i and SENS_REF_i onto the read-out's buses
* Every sensor is biased at its own port by its own mirror output, so these switches carry
* no bias current: their on-resistance only adds to the sensor's 1.9 MOhm. SENS_REF is REFO,
* the tester's Kelvin reference. While PUB is low (SEL = 0, not PD) a sub-nA pull-up takes an
* open Kelvin line towards VDD, so its reading falls far outside a working sensor's window.
.subckt chott_mux SENSE0 SENSE1 SENSE2 SENSE3 SENS_REF0 SENS_REF1 SENS_REF2 SENS_REF3 SENSE
+ SENS_REF M3 M2 M1 M0 PUB PL VDD VSS

* SENSE SWITCHES
* W = 0.42 L = 4 um: an off switch between two sensors some mV apart conducts about its
* 0.5 pA off current over Vt (about 20 pS at ff_hot), 90 dB below the sensor's conductance;
* an unselected sensor's 0.5 K tone with its aggressor reaches OUT at 1.6e-4% of the
* selected one's at ff_hot (crosstalk). On, VGS >= 1.2 V at ss_cold gives tens of kOhm,
* about 2% of the sensor's impedance
XS0 SENSE0 M0 SENSE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1 SENSE1 M1 SENSE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2 SENSE2 M2 SENSE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3 SENSE3 M3 SENSE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* KELVIN SWITCHES
* the same device: it carries only the pull-up and the array's capacitive currents
XR0 SENS_REF0 M0 SENS_REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR1 SENS_REF1 M1 SENS_REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2 SENS_REF2 M2 SENS_REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR3 SENS_REF3 M3 SENS_REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SENS_REF PULL-UP
* five units of the band-pass's 0.1 nA PMOS diode (pl), 0.61 to 0.67 nA over the corners
* at VSD near VDD (crosstalk): through a connected Kelvin line it drops microvolts; an open
* one rises to VDD in tens of ms on the bus's 4 to 5 pF.
* With PD the bias chain stops and pl goes to VDD, so the pull-up stops with it.
XPU  pullup PL  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 m=5 mult=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* switch: off while SEL = 1, when the bus carries the tone's reference
XPUS SENS_REF PUB pullup VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends chott_mux
