# chott_ctrl -- pin-to-switch paths against a virtual clock. The code pins are static,
# so the 10 ns period is only a sanity bound on the drivers' delay.
current_design chott_ctrl

set period 10.0
set io_delay [expr {0.2 * $period}]   ;# 2 ns on each side of the drivers

create_clock -name vclk -period $period
set_input_delay  $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

# tester pins drive the inputs; each output drives a few switch gates and its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# 5% derate on both sides
set_timing_derate -early 0.95
set_timing_derate -late 1.05
