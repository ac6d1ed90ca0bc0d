# ----------------------------------------------------------------------------
# config.mk  calibration FSM through the stock OpenROAD flow, sky130hd
# ----------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; paths count from this file.
export FSM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FSM_ROOT     := $(abspath $(FSM_FLOW_DIR)/..)

export DESIGN_NAME     = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FSM_ROOT)/rtl/cal_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FSM_FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by clock tree synthesis; the hook after it reads this one
export FSM_SDC            = $(FSM_FLOW_DIR)/constraint.sdc

# The repair works on both Liberty corners at once; synthesis keeps typical.
include $(FSM_FLOW_DIR)/corners.mk
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_SLOW_LIB)
export FAST_LIB_FILES = $(FLOW_FAST_LIB)
export HOLD_SLACK_MARGIN = 0.1

# Plain buffers at the ports; left to itself the resizer picks a delay cell.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# A few dozen registers: a small die at about a third full.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Timing repair after the tree runs in the hook, once the SDC is read again
# with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FSM_FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2: pad it before every legalisation.
export PRE_DETAIL_PLACE_TCL  = $(FSM_FLOW_DIR)/pad_conb.tcl
export PRE_CTS_TCL           = $(FSM_FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(FSM_FLOW_DIR)/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FSM_FLOW_DIR)/pad_conb.tcl
