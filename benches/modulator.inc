* ----------------------------------------------------------------------------
* modulator.inc  bench sources around the whole modulator
* ----------------------------------------------------------------------------
* The input comes from 50 Ohm a side, so its 38.2 kOhm input resistors see a
* 0.13% gain error from the source. vin_fs is the differential input in
* units of full scale (0.9 V), from node pvin.

.include $ROOT/cells/fsm_cosim.spice
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice
.include $ROOT/cells/hutchloop.spice

* -- supply -------------------------------------------------------------------
* At {vdd} from the start, or ramped from 0 over t_ramp (startup.sp sets it)
.param t_ramp=0
vdd   vdd   0     pwl(0 {t_ramp > 0 ? 0 : vdd} {max(t_ramp, 1n)} {vdd})

* -- input --------------------------------------------------------------------
* The deck sets node pvin to the input in units of full scale: a DC source
* of value vin_fs, or the model's steps.
bsinp sinp  0     v = 0.75 + 0.45*v(pvin)
rsinp sinp  inp   50
bsinn sinn  0     v = 0.75 - 0.45*v(pvin)
rsinn sinn  inn   50

* -- references and bias ------------------------------------------------------
vrefp svrp  0     1.20
rrefp svrp  vrefp 10
vrefn svrn  0     0.30
rrefn svrn  vrefn 10
ibias vdd   ibias 10u
rbias vdd   ibias 10meg

* -- clock and reset ----------------------------------------------------------
* 2.56 MHz from 50 Ohm, 1 ns edges and 50% duty unless a row sets them;
* rst_n rises mid-period, at t_rst
.param clk_edge=1n clk_duty=0.5
vclk  sclk  0     pulse(0 {vdd} 0 {clk_edge} {clk_edge} {clk_duty*390.625n - clk_edge} 390.625n)
rclk  sclk  clkin 50
.param t_rst=1.1u
vrst  srst  0     pwl(0 0 {t_rst} 0 {t_rst + 1n} {vdd})
rrst  srst  rst_n 50

* -- largest time step -------------------------------------------------------
* 8 ns with 1 ns clock edges: against 1 ns, every dc and tau run of the
* sign-off gave the same code and the dc runs the same 160 bits, tau within
* 0.006%. Slower clock edges keep 1 ns: a 4 ns step once flipped a latched
* state at such a clock's breakpoint.
.csparam step_max = {clk_edge > 1n ? 1n : 8n}

xdut  inp inn vrefp vrefn ibias clkin rst_n q done vdd 0 hutchloop

* -- next stage ---------------------------------------------------------------
* the bit stream drives a decimator's input and its wire: the datasheet's
* largest rated load on the q pin
.param q_load=100f
cq    q     0     {q_load}
cdone done  0     5f
