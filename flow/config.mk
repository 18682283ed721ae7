FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
STANDARD_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

# DESIGN
export VERILOG_FILES = $(FLOW_DIR)/../rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc

# The kit's full-adder cells chain the count path into a ripple carry that missed the reference
# period by 2.3 ns at the slow corner. Left to ABC, the same adders met it.
export ADDER_MAP_FILE :=

# Port delays count from the mean clock arrival at the registers, with signoff's own helper
export SIGNOFF_SDC_TCL = $(realpath $(dir $(realpath $(shell command -v signoff)))../sdc.tcl)

# The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads this copy of the name.
export PLL_CTRL_SDC = $(FLOW_DIR)/pll_ctrl.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
