* ----------------------------------------------------------------------------
* cmux.spice  transmission-gate 2:1 on each comparator input
* ----------------------------------------------------------------------------
* sel = 0 (conversion): (ap, an, bp, bn) = (sp, sn, vcm, vcm).
* sel = 1 (calibration): (ap, an, bp, bn) = (x1p, tapp, x1n, tapn).
* Low-Vt pairs: regular devices leave a 200 kOhm dead zone near 1.0 V at
* 1.62 V and -20 C. The gates on ap and an are 6 um: about 3.7 kOhm at worst
* (near 1.0 V at ss_cold), a small share of the summing node's RC, and a
* third of the capacitance of 16 um gates, which leaves that room to pair A.
* The gates on bp and bn see static levels in both connections.

.subckt cmux sp sn x1p x1n vcm tapp tapn sel ap an bp bn vdd vss

* -- select complement ---------------------------------------------------------
xsn    selb sel  vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ static select: minimum
xsp    selb sel  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* -- ap: sp or x1p ---------------------------------------------------------------
xa0n   ap   selb sp   vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xa0p   ap   sel  sp   vdd  sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt pmos minimum length 0.35
xa1n   ap   sel  x1p  vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xa1p   ap   selb x1p  vdd  sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* -- an: sn or tapp --------------------------------------------------------------
xb0n   an   selb sn   vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ equal to the ap side
xb0p   an   sel  sn   vdd  sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1n   an   sel  tapp vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1p   an   selb tapp vdd  sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* -- bp: vcm or x1n --------------------------------------------------------------
xc0n   bp   selb vcm  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xc0p   bp   sel  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xc1n   bp   sel  x1n  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xc1p   bp   selb x1n  vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* -- bn: vcm or tapn -------------------------------------------------------------
xd0n   bn   selb vcm  vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ equal to the bp side
xd0p   bn   sel  vcm  vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xd1n   bn   sel  tapn vss  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xd1p   bn   selb tapn vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

.ends cmux
