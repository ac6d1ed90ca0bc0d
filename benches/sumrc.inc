* ----------------------------------------------------------------------------
* sumrc.inc  summing node RC against 2% of the clock period
* ----------------------------------------------------------------------------
* x1 and x2 come from the OTA outputs (low impedance), so the node sees the
* network's own 20 kOhm with the mux, the comparator and the wire. The mux
* is in conversion (sel = 0), so the comparator's second pair sees vcm. The
* comparator is clocked, so its input capacitance is read in both clock
* phases and the larger time constant counts.

vdd   vdd   0    {vdd}
vx1p  x1p   0    0.75
vx1n  x1n   0    0.75
vx2p  x2p   0    0.75 ac 2
vx2n  x2n   0    0.75
vsel  sel   0    0
vclk  clk   0    0
vvcm  vcm   0    0.75
vtapp tapp  0    0.9719
vtapn tapn  0    0.5281

xsum  x1p x1n x2p x2n sp sn 0 sumnet
cwsp  sp    0    20f
cwsn  sn    0    20f
xmux  sp sn x1p x1n vcm tapp tapn sel ap an bp bn vdd 0 cmux
xcmp  ap an bp bn clk q qb vdd 0 cmp

.control
let period = 390.625e-9
let worst = 0
foreach level 0 1
  alter vclk dc = $level*1.8
  ac dec 40 1meg 10g
  let gain = abs(v(sp))/abs(v(sp)[0])
  meas ac f3db when gain=0.70711 fall=1
  let rc = 1/(2*3.14159265*f3db)
  if rc gt worst
    let worst = rc
  end
end
let rc_ns = worst*1e9
let rc_pct_t = 100*worst/period
echo "rc_ns = $&rc_ns"
echo "rc_pct_t = $&rc_pct_t"
.endc
