# ----------------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# ----------------------------------------------------------------------------
# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING):
# the SDC is read again with the tree built, so that its clocks are
# propagated before setup and hold are repaired at both corners.
set ::clock_tree_built 1
read_sdc $::env(FSM_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(FSM_FLOW_DIR)/pad_conb.tcl
detailed_placement
check_placement -verbose
