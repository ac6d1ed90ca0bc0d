Hutch-Loop spectrum: calibrate, then convert a -6 dBFS tone
* ----------------------------------------------------------------------------
* spectrum.sp  a tone after calibration, whole circuit, 4096 bits or more
* ----------------------------------------------------------------------------
* The tone's phase is taken at t = 0, the start of the run; done rises 46
* clock edges later. The run ends after 4198 periods, 4152 bits after done.
.param tone_hz=1875 phase_deg=0 amp_fs=0.5 stop_us=1640
.include $ROOT/benches/modulator.inc
vpar  pvin  0     sin(0 {amp_fs} {tone_hz} 0 0 {phase_deg})
.csparam tstop = {stop_us*1u}

.save v(xdut.clk) v(q) v(done) v(pvin)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4)

.control
tran 2n $&tstop 0 $&step_max
let clk = v(xdut.clk)
let vin = v(pvin)
let code0 = v(xdut.code0)
let code1 = v(xdut.code1)
let code2 = v(xdut.code2)
let code3 = v(xdut.code3)
let code4 = v(xdut.code4)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata spectrum_wave.txt clk q done vin code0 code1 code2 code3 code4
.endc
.end
