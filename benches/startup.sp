Hutch-Loop startup: supply ramped from 0, calibrate, then convert a DC input
* ----------------------------------------------------------------------------
* startup.sp  start-up from a ramping supply, whole circuit
* ----------------------------------------------------------------------------
* vdd rises from 0 to {vdd} over t_ramp = 20 us, so it enters its range
* (1.62 V) at t_ramp 1.62/vdd; the clock runs and the references and bias
* current stand from the start. rst_n stays low until t_wait after that, at
* the next quarter period before a rising clock edge; then the run is
* dc.sp's: calibration, then 160 bits of a DC input of FS/2, read by the same
* post script.
.param vin_fs=0.5
.include $ROOT/benches/modulator.inc
.param t_ramp=20u t_wait=0.1u
.param t_rst={(floor((t_ramp*1.62/vdd + t_wait)/390.625n) + 0.75)*390.625n}
.csparam t_release = {t_rst}
vpar  pvin  0     {vin_fs}

.save v(xdut.clk) v(q) v(done) v(pvin) i(vdd) i(vrefp) i(vrefn)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(vdd) v(vrefp) v(vrefn)

.control
* bit 160 after done is read 79.37 us after rst_n, as in dc.sp
let t_stop = t_release + 80.4u
tran 1n $&t_stop 0 $&step_max

let vdd_final = v(vdd)[length(v(vdd)) - 1]
let half = vdd_final/2
meas tran tdone when v(done)=$&half rise=1
let done_after_rst_us = 1e6*(tdone - t_release)
echo "done_after_rst_us = $&done_after_rst_us"

* -- bits for the post script -------------------------------------------------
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
wrdata startup_wave.txt clk q done vin code0 code1 code2 code3 code4
.endc
.end
