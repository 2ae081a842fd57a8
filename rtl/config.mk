# chott_ctrl -- ORFS design configuration. $(CTRL_DIR) holds the run-time copies of the
# four design files in rtl/, made by chott/flow_bench.py in the run folder.
export DESIGN_NAME = chott_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(CTRL_DIR)/chott_ctrl.sv
export SDC_FILE      = $(CTRL_DIR)/chott_ctrl.sdc
export SYNTH_HIERARCHICAL = 0

# slowest and fastest of the kit's Liberty near the channel's supplies: ss at 1.60 V and
# 100 C (buf_2 5% slower than at -40 C), ff at 1.95 V and -40 C
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
# worst slack at each corner after the final report, for the flow bench
export POST_FINAL_REPORT_TCL = $(CTRL_DIR)/corner_slack.tcl

# plain buffers at the ports; the stock pick, a delay buffer, adds 0.5 ns for nothing
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# 39 pins and 56 cells (295 um2): a 50 um square, 20% used, 5 um from the edge to the rows
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.40

export NUM_CORES = 2
