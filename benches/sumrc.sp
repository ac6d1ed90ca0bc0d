Hutch-Loop sumrc: summing-node time constant with its real load
* ----------------------------------------------------------------------------
* sumrc.sp  summing node RC in the modulator's configuration (sumrc.inc)
* ----------------------------------------------------------------------------
.include $ROOT/benches/sumrc.inc
.end
