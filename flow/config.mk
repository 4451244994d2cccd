# trim_sar on sky130hd

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export PLATFORM    = sky130hd

# SystemVerilog through the read_slang built into Yosys
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# timing corners
# VIN runs from 1.62 V to 1.98 V. At 1.60 V the cells are slower at -40 C than at 100 C (temperature inversion),
# and at 1.95 V the flops are fastest from clock to Q at -40 C, which leaves the least hold slack.
# The Liberty goes no hotter than 100 C.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold 0.1 ns past zero, so the sign-off timing one corner at a time still passes.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# conb_1 next to some cells breaks npc.2: pad it before every legalisation.
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/tie_padding.tcl

# Bound the router by iterations, not time. This block routes clean in four.
export DETAILED_ROUTE_END_ITERATION = 20

# Keep runs repeatable.
export OR_SEED = 1
