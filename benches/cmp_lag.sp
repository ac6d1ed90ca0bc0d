Hutch-Loop cmp_lag: the comparator preamplifier's tracking lag
* ----------------------------------------------------------------------------
* cmp_lag.sp  preamplifier lag, for the loop model
* ----------------------------------------------------------------------------
* A 2 mV step of the summing node (1 ns edges) from stiff sources, the clock
* held low, in the conversion connection. A first-order preamplifier of time
* constant tau crosses zero tau*ln(2) after a symmetric step; lag_ns is that
* crossing's delay, and the model takes tau = lag/ln(2).

vdd   vdd   0     {vdd}
vrefp svrp  0     1.20
rrefp svrp  vrefp 10
vrefn svrn  0     0.30
rrefn svrn  vrefn 10
xref  vrefp vrefn vcm tapp tapn 0 refdiv
vvg   vg    0     0.75
vsel  sel   0     0
vsp   sp    0     pulse(0.749 0.751 99.5n 1n 1n 1u 2u)
vsn   sn    0     pulse(0.751 0.749 99.5n 1n 1n 1u 2u)
xmux  sp sn vg vg vcm tapp tapn sel ap an bp bn vdd 0 cmux
xcmp  ap an bp bn 0 q qb vdd 0 cmp

.control
option reltol=1e-4
save v(xcmp.pa) v(xcmp.pb)
tran 0.1n 200n 0 0.1n
let vpre = v(xcmp.pb) - v(xcmp.pa)
meas tran t50 when vpre=0 cross=1 td=99n
let lag_ns = (t50 - 100e-9)*1e9
print lag_ns
.endc
.end
