Hutch-Loop tau_startup: calibration from OTAs latched at vdd
* ----------------------------------------------------------------------------
* tau_startup.sp  calibration with every OTA pin starting at vdd
* ----------------------------------------------------------------------------
* The operating point is solved with both integrators' amplifier inputs and
* outputs held at vdd, the state a power-up can leave them in, and released
* at time zero. Integrator 1 sits in reset with hold and dsw open, so only
* the OTAs' own start-up devices can bring it back before the first window.
.param vin_fs=0
.include $ROOT/benches/modulator.inc
vpar  pvin  0     {vin_fs}

.ic v(xdut.x1p)={vdd} v(xdut.x1n)={vdd} v(xdut.xint1.vga)={vdd} v(xdut.xint1.vgb)={vdd}
+ v(xdut.x2p)={vdd} v(xdut.x2n)={vdd} v(xdut.xint2.vga)={vdd} v(xdut.xint2.vgb)={vdd}

.include $ROOT/benches/tau_probe.inc
.end
