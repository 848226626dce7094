export DESIGN_NAME = pll_ctrl
export PLATFORM    = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# synthesis
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/pll_ctrl.sv $(PROJECT_ROOT)/rtl/pll_ctrl_gray_counter.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE            = $(PROJECT_ROOT)/flow/constraint.sdc

# Adders are left to yosys and ABC, which build them as parallel prefixes. The platform's mapping to a
# ripple of full and half adders made the fb counter miss its 5 ns by 0.4 ns at the slow corner.
export ADDER_MAP_FILE :=

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Timing repair after the tree runs in post_cts.tcl, once the SDC has been read again with the tree
# built. SDC_FILE is unset in that stage, so its path goes under a name of the project's own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export PROJECT_SDC_FILE       = $(SDC_FILE)

# per-corner slack after extraction
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_report.tcl
