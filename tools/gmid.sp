gm/ID sweep: sky130 nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt at tt, 27 C
* ngbehavior=hsa (W, L in um) comes from .spiceinit; tools/gmid.py writes it, builds the
* $PDK_ROOT paths and runs this deck

* tt models: continuous set included directly, as the kit's ".lib tt" does
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

.temp 27

* bias: sources and bodies at ground, |VDS| 0.9 V
VGS ngate 0 0.05
VDN ndrain 0 0.9
* PMOS gate at -VGS, so the sweep is |VGS| for both types
EGP pgate 0 ngate 0 -1
VDP pdrain 0 -0.9

* every size lies inside the model bins: W 0.42..1010 um, L 0.15..20.2 um,
* pfet_01v8_lvt from L 0.35 um
* nf=1; drain and source 0.29 um long: ad = as = 0.29 W, pd = ps = 2 (W + 0.29)

* nfet_01v8, W = 0.42: array switch (L = 4), cascode bias stack (L = 10)
Xnfet_w0p42_l4  ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnfet_w0p42_l10 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet_01v8, W = 1: gate pass (L = 0.5), pseudo-resistor bias divider (L = 10)
Xnfet_w1_l0p5 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnfet_w1_l1   ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnfet_w1_l2   ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnfet_w1_l4   ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnfet_w1_l8   ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnfet_w1_l10  ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=10  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet_01v8, W = 4: OTA cascode (L = 1), driver unit (L = 8), load mirror (L = 20)
Xnfet_w4_l1 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnfet_w4_l8 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnfet_w4_l20 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet_01v8, W = 5: the sensor's finger
Xnfet_w5_l2   ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnfet_w5_l4   ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnfet_w5_l8   ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 W=5 L=8   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nfet_01v8_lvt: buffer load mirror (W = 4 L = 4), buffer driver unit (W = 10 L = 3)
Xnfet_lvt_w4_l4  ndrain ngate 0 0 sky130_fd_pr__nfet_01v8_lvt W=4  L=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
Xnfet_lvt_w10_l3 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=3 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58

* pfet_01v8, W = 0.42: mirror and tail unit (L = 20)
Xpfet_w0p42_l20 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet_01v8, W = 1: gate park (L = 0.5)
Xpfet_w1_l0p5 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpfet_w1_l1   pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 W=1 L=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpfet_w1_l2   pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 W=1 L=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpfet_w1_l4   pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 W=1 L=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpfet_w1_l10  pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 W=1 L=10  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet_01v8_lvt, W = 0.42: pseudo-resistor unit (L = 10), cascode unit (L = 20)
Xpfet_lvt_w0p42_l10 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpfet_lvt_w0p42_l20 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet_01v8_lvt, W = 1: tail steering (L = 0.5)
Xpfet_lvt_w1_l0p5 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpfet_lvt_w1_l1   pdrain pgate 0 0 sky130_fd_pr__pfet_01v8_lvt W=1 L=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpfet_lvt_w1_l2   pdrain pgate 0 0 sky130_fd_pr__pfet_01v8_lvt W=1 L=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpfet_lvt_w1_l4   pdrain pgate 0 0 sky130_fd_pr__pfet_01v8_lvt W=1 L=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpfet_lvt_w1_l10  pdrain pgate 0 0 sky130_fd_pr__pfet_01v8_lvt W=1 L=10  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet_01v8_lvt: OTA input-pair finger (W = 5 L = 4), buffer input pair (W = 8 L = 8),
* pseudo-resistor replica (W = 20 L = 1)
Xpfet_lvt_w5_l4  pdrain pgate 0 0 sky130_fd_pr__pfet_01v8_lvt W=5  L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpfet_lvt_w8_l8  pdrain pgate 0 0 sky130_fd_pr__pfet_01v8_lvt W=8  L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpfet_lvt_w20_l1 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58

.control
set num_threads=1
set filetype=ascii
* operating point of the model instance inside each kit subcircuit
* cgso, cgdo: overlap capacitance, which cgg leaves out
foreach device xnfet_w0p42_l4 xnfet_w0p42_l10 xnfet_w1_l0p5 xnfet_w1_l1 xnfet_w1_l2 xnfet_w1_l4 xnfet_w1_l8 xnfet_w1_l10 xnfet_w4_l1 xnfet_w4_l8 xnfet_w4_l20 xnfet_w5_l2 xnfet_w5_l4 xnfet_w5_l8
  foreach quantity id gm gds vth vdsat cgg cgso cgdo
    save @m.{$device}.msky130_fd_pr__nfet_01v8[{$quantity}]
  end
end
foreach device xnfet_lvt_w4_l4 xnfet_lvt_w10_l3
  foreach quantity id gm gds vth vdsat cgg cgso cgdo
    save @m.{$device}.msky130_fd_pr__nfet_01v8_lvt[{$quantity}]
  end
end
foreach device xpfet_w0p42_l20 xpfet_w1_l0p5 xpfet_w1_l1 xpfet_w1_l2 xpfet_w1_l4 xpfet_w1_l10
  foreach quantity id gm gds vth vdsat cgg cgso cgdo
    save @m.{$device}.msky130_fd_pr__pfet_01v8[{$quantity}]
  end
end
foreach device xpfet_lvt_w0p42_l10 xpfet_lvt_w0p42_l20 xpfet_lvt_w1_l0p5 xpfet_lvt_w1_l1 xpfet_lvt_w1_l2 xpfet_lvt_w1_l4 xpfet_lvt_w1_l10 xpfet_lvt_w5_l4 xpfet_lvt_w8_l8 xpfet_lvt_w20_l1
  foreach quantity id gm gds vth vdsat cgg cgso cgdo
    save @m.{$device}.msky130_fd_pr__pfet_01v8_lvt[{$quantity}]
  end
end
* |VGS| 0.05 to 1.5 V in 25 mV steps
dc VGS 0.05 1.5 0.025
write gmid.raw
.endc

.end
