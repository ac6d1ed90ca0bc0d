* ----------------------------------------------------------------------------
* cmp.spice  two-pair preamplifier, StrongARM and NAND SR latch
* ----------------------------------------------------------------------------
* The preamplifier's output is (ap - an) - (bp - bn). In calibration the mux
* gives pair A (x1p, tapp) near 0.97 V and pair B (x1n, tapn) near 0.53 V, so
* each pair sees only a few mV at the decision and x1's common-mode error
* enters only through the two pairs' gain mismatch. In conversion pair A takes
* (sp, sn) and pair B sits at (vcm, vcm). Pair A, NMOS, works straight into
* the loads through cascodes; pair B, PMOS, is folded into the same loads.
* Both pairs run near weak inversion (gm/ID about 24 and 19), so their gain
* ratio follows the tail-current ratio, which one mirror family sets: 0.96 to
* 1.04 over the corners. The StrongARM evaluates while clk is high:
* (ap - an) - (bp - bn) > 0 pulls outp low first and sets q. Its nodes are
* precharged to vdd while clk is low, so a decision carries nothing into the
* next one.

.subckt cmp ap an bp bn clk q qb vdd vss

* -- defined start ------------------------------------------------------------
* The symmetric NAND latch has a metastable DC solution, which the operating
* point finds; start at q = 0 (the first clock edge then sets it).
.ic v(q)=0

* -- bias reference -----------------------------------------------------------
* 1.3 uA at tt (1.0 at ss_cold, 1.7 at ff_hot) from vdd through 800 kOhm into
* a long diode; the 100 kOhm tap sits 0.13 V above the diode's gate and
* biases the fold cascodes, so the sinks keep 0.28 V or more at every corner.
xrr1  vdd  vcb  vss sky130_fd_pr__res_high_po w=0.69 l=1488
xrr2  vcb  nref vss sky130_fd_pr__res_high_po w=0.69 l=212
xdref nref nref vss  vss sky130_fd_pr__nfet_01v8     w=4   l=16   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ unit n: 4/16, Vov 0.2 V
xnp   pg   nref vss  vss sky130_fd_pr__nfet_01v8     w=4   l=16   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpd   pg   pg   vdd  vdd sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ unit p: 4/2
xpn   nlo  pg   vdd  vdd sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xdlo  nlo  nlo  vss  vss sky130_fd_pr__nfet_01v8     w=8   l=4    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ low-Vov unit for tail A

* -- pair A: NMOS, (ap, an) --------------------------------------------------
* 40 um2 a side: 1.2 mV of pair offset is the most that the summing node's
* RC (sum_rc) leaves room for, since ap carries sp in conversion. The tail's
* 0.08 V Vdsat keeps it in saturation at ss_cold with pair A at 0.75 V.
xta   csa  nlo  vss  vss sky130_fd_pr__nfet_01v8     w=56  l=4    nf=7  ad=9.28  as=9.28  pd=66.32  ps=66.32   $ 7 units: 9.2 uA, 1.3 to the shifter
xma1  da1  ap   csa  vss sky130_fd_pr__nfet_01v8_lvt w=40  l=1    nf=4  ad=5.8   as=8.7   pd=41.16  ps=61.74
xma2  da2  an   csa  vss sky130_fd_pr__nfet_01v8_lvt w=40  l=1    nf=4  ad=5.8   as=8.7   pd=41.16  ps=61.74

* -- pair A cascodes ------------------------------------------------------------
* Their gate follows the pair's common source by one long diode (0.75 V), so
* pair A keeps 0.2 V of Vds in both connections (0.97 V and 0.75 V inputs),
* and the outputs' swing reaches sp through no Miller capacitance.
xpl   vca  pg   vdd  vdd sky130_fd_pr__pfet_01v8     w=4   l=2    nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xlsh  vca  vca  csa  vss sky130_fd_pr__nfet_01v8     w=1   l=8    nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xca1  pa   vca  da1  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
xca2  pb   vca  da2  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16

* -- pair B: PMOS, (bp, bn), folded -------------------------------------------
* 640 um2 a side (pfet_01v8_lvt mismatch is twice the NMOS one): 0.6 mV. W/L
* 360 keeps it as deep in weak inversion as pair A, so the gain ratio holds
* from cold to hot. bp's drain folds into pb and bn's into pa, which makes
* the output (ap - an) - (bp - bn).
xtb   csb  pg   vdd  vdd sky130_fd_pr__pfet_01v8     w=32  l=2    nf=8  ad=4.64  as=5.8   pd=34.32  ps=42.9    $ 8 units: 10.5 uA
xmb1  f2   bp   csb  csb sky130_fd_pr__pfet_01v8_lvt w=480 l=1.33 nf=48 ad=69.6  as=72.5  pd=493.92 ps=514.5
xmb2  f1   bn   csb  csb sky130_fd_pr__pfet_01v8_lvt w=480 l=1.33 nf=48 ad=69.6  as=72.5  pd=493.92 ps=514.5

* -- fold: sinks and cascodes -------------------------------------------------
* 320 um2 sinks at Vov 0.2 V: their current mismatch is 0.16 mV at the input.
* Each carries 6.5 uA, pair B's 5.3 and 1.2 through the cascode.
xs1   f1   nref vss  vss sky130_fd_pr__nfet_01v8     w=20  l=16   nf=5  ad=3.48  as=3.48  pd=25.74  ps=25.74   $ 5 units
xs2   f2   nref vss  vss sky130_fd_pr__nfet_01v8     w=20  l=16   nf=5  ad=3.48  as=3.48  pd=25.74  ps=25.74
xcb1  pa   vcb  f1   vss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xcb2  pb   vcb  f2   vss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* -- loads ----------------------------------------------------------------------
* 35 kOhm: gain 3.4 at tt. A larger load buys little speed: half the lag
* is pair A's own gate charge (40 um2 near weak inversion), not this pole.
xrla  vdd  pa   vss  sky130_fd_pr__res_high_po w=1 l=107
xrlb  vdd  pb   vss  sky130_fd_pr__res_high_po w=1 l=107

* -- tail and input pair -----------------------------------------------------
* pa falls when the input rises, so pa drives the inn-side device. The
* StrongARM's own offset (7.4 mV sigma with 4/0.5 low-Vt inputs and a 2/0.15
* latch) would stand at 2 mV behind a gain of 3.4: regular inputs of 8 um2
* and a latch of L = 0.3 bring its share of the trip point to about 0.8 mV
* (16 samples), for 0.25 ns more delay.
xtail tail clk  vss  vss sky130_fd_pr__nfet_01v8     w=4   l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xinp  dp   pb   tail vss sky130_fd_pr__nfet_01v8     w=8   l=1    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinn  dn   pa   tail vss sky130_fd_pr__nfet_01v8     w=8   l=1    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58

* -- cross-coupled latch ------------------------------------------------------
xlnp  outp outn dp   vss sky130_fd_pr__nfet_01v8     w=4   l=0.3  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xlnn  outn outp dn   vss sky130_fd_pr__nfet_01v8     w=4   l=0.3  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xlpp  outp outn vdd  vdd sky130_fd_pr__pfet_01v8     w=4   l=0.3  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xlpn  outn outp vdd  vdd sky130_fd_pr__pfet_01v8     w=4   l=0.3  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* -- precharge while clk is low -----------------------------------------------
xpop  outp clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpon  outn clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpdp  dp   clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpdn  dn   clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* -- output buffers -----------------------------------------------------------
* Two inverters a side keep the NAND inputs, whose load depends on the state
* the latch holds, away from outp and outn: equal loads whatever q is.
xb1np ob1p outp vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42   ps=1.42
xb1pp ob1p outp vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26   ps=2.26
xb2np setb ob1p vss  vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26   ps=2.26
xb2pp setb ob1p vdd  vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.487 as=0.487 pd=3.94   ps=3.94
xb1nn ob1n outn vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42   ps=1.42
xb1pn ob1n outn vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26   ps=2.26
xb2nn rstb ob1n vss  vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26   ps=2.26
xb2pn rstb ob1n vdd  vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.487 as=0.487 pd=3.94   ps=3.94

* -- SR latch: q = nand(setb, qb), qb = nand(rstb, q) -------------------------
xqp1  q    setb vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xqp2  q    qb   vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xqn1  q    setb nq   vss sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xqn2  nq   qb   vss  vss sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xbp1  qb   rstb vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xbp2  qb   q    vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xbn1  qb   rstb nb   vss sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58
xbn2  nb   q    vss  vss sky130_fd_pr__nfet_01v8     w=1   l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends cmp
