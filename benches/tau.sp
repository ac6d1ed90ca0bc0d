Hutch-Loop tau: the calibration path and its verify window
* ----------------------------------------------------------------------------
* tau.sp  calibrated time constants from the verify window
* ----------------------------------------------------------------------------
.param vin_fs=0
.include $ROOT/benches/modulator.inc
vpar  pvin  0     {vin_fs}
.include $ROOT/benches/tau_probe.inc
.end
