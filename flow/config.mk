# Control logic on sky130hd

export DESIGN_NAME     = gopril_logic
export DESIGN_NICKNAME = gopril_logic
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT_DIR := $(abspath $(FLOW_DIR)..)

# Read every RTL file as it stands, through Yosys' built-in slang frontend
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ROOT_DIR)/flow/constraint.sdc

# Slow and fast corners
# The kit has no cell views at 1.71 or 1.89 V, so both corners lie just outside the supply range.
# At 1.60 V the cells are slower at -40 C than at 100 C, so the slow corner is the cold one.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins (ns)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Leave the adders to ABC, since the kit's full adders are slow at the slow corner
export ADDER_MAP_FILE :=

# Floorplan
export CORE_UTILIZATION = 35
export TNS_END_PERCENT  = 100

# Time each corner on its own after the final extraction
export POST_FINAL_REPORT_TCL = $(ROOT_DIR)/flow/corners.tcl
