Hutch-Loop sumnet_rc: summing-node time constant on the extracted sumnet
* ----------------------------------------------------------------------------
* sumnet_rc.sp  sumrc.inc in sumnet's own configuration
* ----------------------------------------------------------------------------
* That configuration lists sumnet alone, so the mux and the comparator that
* load the node come from their schematics here.
.include $ROOT/cells/cmux.spice
.include $ROOT/cells/cmp.spice
.include $ROOT/benches/sumrc.inc
.end
