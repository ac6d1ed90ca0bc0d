Hutch-Loop model_dc: calibrate, then convert three DC inputs in turn
* ----------------------------------------------------------------------------
* model_dc.sp  the whole circuit's DC averages for the loop model
* ----------------------------------------------------------------------------
* The FSM's schedule is fixed: rst_n rises at 1.1 us, 24 rising edges of
* power-up wait, one to start, six trials of three edges, and done rises on
* rising edge 46 (17.97 us), which makes bit 1. The input is +FS/2 for bits
* 1 to 160, -FS/2 for bits 161 to 320 and 0.3 FS for bits 321 to 480; each
* step comes half a period before its first decision, and each run of 160
* bits gives 32 to settle and 128 to average, as in the dc bench.
.param t_done = {46*390.625n}
.include $ROOT/benches/modulator.inc
vpar  pvin  0     pwl(0 0.5 {t_done + 159.5*390.625n - 1n} 0.5 {t_done + 159.5*390.625n} -0.5
+                     {t_done + 319.5*390.625n - 1n} -0.5 {t_done + 319.5*390.625n} 0.3)

.save v(xdut.clk) v(q) v(done) v(pvin)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4)

.control
* at most 1 ns a step, as in every whole-circuit bench (a longer step once
* flipped a latched state at a clock breakpoint)
tran 1n 205.9u 0 1n
let clk = v(xdut.clk)
let vin = v(pvin)
let code0 = v(xdut.code0)
let code1 = v(xdut.code1)
let code2 = v(xdut.code2)
let code3 = v(xdut.code3)
let code4 = v(xdut.code4)
set wr_singlescale
set wr_vecnames
wrdata model_dc_wave.txt clk q done vin code0 code1 code2 code3 code4
.endc
.end
