* ----------------------------------------------------------------------------
* sumnet.spice  passive feed-forward summing network
* ----------------------------------------------------------------------------
* sp = (x1n + 2 x2p) / 3: Rs1 crossed, Rs2 straight, so a1/a2 = 0.5. The
* node's Thevenin resistance is 20 kOhm; with 50 fF here and about 0.3 pF
* of mux, comparator and wire the RC is 6 to 7 ns, under 2% of T.
* Rs1 and Rs2 are made of one unit segment, four in series for Rs1 and two
* for Rs2, so Rs1 is exactly twice Rs2 with the heads counted, and the drawn
* array interleaves the units of all four resistors about one centre.
* Unit length from 162.3 Ohm/um at w = 2 plus the head: 15.0 kOhm at
* l = 91.17 (an op point of one unit at tt gives 162.33 Ohm/um and a 200 Ohm
* head, not the 161 Ohm once assumed); total 30 and 60 kOhm.

.subckt sumnet x1p x1n x2p x2n sp sn vss

* -- integrator 1, crossed: Rs1 = 60 kOhm, four units ---------------------------
xrs1p1 x1n  r1p1 vss sky130_fd_pr__res_high_po w=2 l=91.17
xrs1p2 r1p1 r1p2 vss sky130_fd_pr__res_high_po w=2 l=91.17
xrs1p3 r1p2 r1p3 vss sky130_fd_pr__res_high_po w=2 l=91.17
xrs1p4 r1p3 sp   vss sky130_fd_pr__res_high_po w=2 l=91.17
xrs1n1 x1p  r1n1 vss sky130_fd_pr__res_high_po w=2 l=91.17
xrs1n2 r1n1 r1n2 vss sky130_fd_pr__res_high_po w=2 l=91.17
xrs1n3 r1n2 r1n3 vss sky130_fd_pr__res_high_po w=2 l=91.17
xrs1n4 r1n3 sn   vss sky130_fd_pr__res_high_po w=2 l=91.17

* -- integrator 2, straight: Rs2 = 30 kOhm, two units ---------------------------
xrs2p1 x2p  r2p1 vss sky130_fd_pr__res_high_po w=2 l=91.17
xrs2p2 r2p1 sp   vss sky130_fd_pr__res_high_po w=2 l=91.17
xrs2n1 x2n  r2n1 vss sky130_fd_pr__res_high_po w=2 l=91.17
xrs2n2 r2n1 sn   vss sky130_fd_pr__res_high_po w=2 l=91.17

* -- kickback -----------------------------------------------------------------
* 50 fF a side: the comparator's preamplifier keeps the kickback off this node
xckp sp vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xckn sn vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.ends sumnet
