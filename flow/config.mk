# ARONA trim search on sky130hd

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = arona_sar
export DESIGN_NICKNAME    = arona_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/arona_sar.sv
export SDC_FILE           = $(FLOW_DIR)/arona_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair margin
export HOLD_SLACK_MARGIN = 0.2

# Floorplan and placement
export CORE_UTILIZATION = 25
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Pad conb_1 before every legalisation
# A conb_1 that abuts some cells breaks npc.2. Each stage runs in a new
# OpenROAD session without the padding, so every stage that legalises or places
# antenna diodes sets it again.
export PRE_DETAIL_PLACE_TCL             = $(WORK_HOME)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(WORK_HOME)/padding.tcl
export PRE_CTS_TCL                      = $(WORK_HOME)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(WORK_HOME)/padding.tcl
export PRE_DETAIL_ROUTE_TCL             = $(WORK_HOME)/padding.tcl
