# ----------------------------------------------------------------------------
# corners.mk  the kit's Liberty corners of the FSM flow and its figures
# ----------------------------------------------------------------------------
# Read by flow/config.mk for the repair and by the Makefile for the figures,
# so that both time the same two files.
FLOW_KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
FLOW_SLOW_LIB := $(FLOW_KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
FLOW_FAST_LIB := $(FLOW_KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
