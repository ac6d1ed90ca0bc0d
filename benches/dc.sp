Hutch-Loop dc: calibrate, then convert a DC input
* ----------------------------------------------------------------------------
* dc.sp  DC conversion after calibration, whole circuit
* ----------------------------------------------------------------------------
.param vin_fs=0.5
.include $ROOT/benches/modulator.inc
vpar  pvin  0     {vin_fs}

.save v(xdut.clk) v(q) v(done) v(pvin) i(vdd) i(vrefp) i(vrefn)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(vdd) v(vrefp) v(vrefn)

.control
* done rises at 17.97 us, a fixed count of clock periods after rst_n; bit
* 160 after it is read at 80.47 us
tran 1n 81.5u 0 $&step_max

* -- power while converting ---------------------------------------------------
let half = v(vdd)[0]/2
meas tran tdone when v(done)=$&half rise=1
let tfrom = tdone + 32*390.625n
meas tran idd avg i(vdd) from=$&tfrom to=81.4u
meas tran irp avg i(vrefp) from=$&tfrom to=81.4u
meas tran irn avg i(vrefn) from=$&tfrom to=81.4u
let power_uw = -1e6*(idd*v(vdd)[0] + irp*1.2 + irn*0.3)
echo "power_uw = $&power_uw"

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
* 15 digits: wrdata's default 9 digits cannot tell time points under 1 ps
* apart at 200 us
set numdgt=15
wrdata dc_wave.txt clk q done vin code0 code1 code2 code3 code4
.endc
.end
