* ----------------------------------------------------------------------------
* hutchloop.spice  second-order CT delta-sigma modulator, top level
* ----------------------------------------------------------------------------

.subckt hutchloop inp inn vrefp vrefn ibias clkin rst_n q done vdd vss

* -- references and bias ------------------------------------------------------
xref  vrefp vrefn vcm tapp tapn vss refdiv
xbias ibias vdd vss ib1 ib2 bias

* -- loop filter --------------------------------------------------------------
xint1 inp inn dacp dacn x1p x1n vcm ib1 code0 code1 code2 code3 code4 rst1 dsw hold vdd vss integ1
xint2 x1p x1n x2p x2n vcm ib2 code0 code1 code2 code3 code4 rst2 vdd vss integ2
xsum  x1p x1n x2p x2n sp sn vss sumnet

* -- quantiser and feedback ---------------------------------------------------
xmux  sp sn x1p x1n vcm tapp tapn sel ap an bp bn vdd vss cmux
xcmp  ap an bp bn clk ql qlb vdd vss cmp
xdac  ql qlb force vrefp vrefn dacp dacn vdd vss dac
xqbuf ql qlb q vdd vss qbuf
xclk  clkin clk clkb vdd vss clkbuf

* -- calibration --------------------------------------------------------------
xfsm  clk rst_n q code0 code1 code2 code3 code4 rst1 rst2 dsw hold sel force done vdd vss calfsm

* -- wire loads (estimates) ---------------------------------------------------
cwsp  sp    vss 20f
cwsn  sn    vss 20f
cwck  clk   vss 50f
cwdp  dacp  vss 30f
cwdn  dacn  vss 30f
cwx1p x1p   vss 40f
cwx1n x1n   vss 40f
cwql  ql    vss 5f
cwqlb qlb   vss 5f

.ends hutchloop
