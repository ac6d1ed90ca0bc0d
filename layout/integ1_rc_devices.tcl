# ----------------------------------------------------------------------------
# integ1_rc_devices.tcl  integ1_rc's devices from the kit's Magic generators
# ----------------------------------------------------------------------------
# Run from the project's root by layout/integ1_rc.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/integ1_rc_devices.tcl
# Finger widths are the schematic's W / nf; the drawn nets are wired in
# integ1_rc.py. Magic extracts a generated resistor's l as the l given here.

set out build/gds/devices/integ1_rc
file mkdir $out

source layout/devices.tcl

# met1 on the ring side that meets the rail: NMOS below, PMOS above
set nring {guard 1 viagb 100}
set pring {guard 1 viagt 100}

# -- C1 unit and sense caps ----------------------------------------------------
# The top-plate contact covers 2% of the plate, at its west edge: Magic counts
# metal 4 over the bottom plate as wiring, 18.7 fF a unit with full cover,
# 1.7 fF with this.
dev rc_cu    cap_mim_m3_1 {w 14.27 l 14.27 ccov +2}
dev rc_cs    cap_mim_m3_1 {w 15.7  l 15.7  ccov 2}

# -- resistor arrays -----------------------------------------------------------
# 8 segments and a dummy at each end; l per segment from the model's head
dev rc_rin   res_high_po_1p41 {w 1.0  l 57.64 nx 10 guard 1 viagl 100 viagr 100}
dev rc_rs    res_high_po_0p35 {w 0.35 l 61.40 nx 18 guard 1 viagl 100 viagr 100}

# -- bit switches (1.25 um a unit) --------------------------------------------
dev rc_n0    nfet_01v8_lvt [concat {w 1.25 l 0.15 nf 1} $nring]
dev rc_p0    pfet_01v8_lvt [concat {w 1.25 l 0.35 nf 1} $pring]
dev rc_n1    nfet_01v8_lvt [concat {w 2.5  l 0.15 nf 1} $nring]
dev rc_p1    pfet_01v8_lvt [concat {w 2.5  l 0.35 nf 1} $pring]
dev rc_n2    nfet_01v8_lvt [concat {w 5    l 0.15 nf 1} $nring]
dev rc_p2    pfet_01v8_lvt [concat {w 5    l 0.35 nf 1} $pring]
dev rc_n3    nfet_01v8_lvt [concat {w 5    l 0.15 nf 2} $nring]
dev rc_p3    pfet_01v8_lvt [concat {w 5    l 0.35 nf 2} $pring]
dev rc_n4    nfet_01v8_lvt [concat {w 5    l 0.15 nf 4} $nring]
dev rc_p4    pfet_01v8_lvt [concat {w 5    l 0.35 nf 4} $pring]

# -- reset switches ------------------------------------------------------------
dev rc_nr    nfet_01v8_lvt [concat {w 4    l 0.15 nf 2} $nring]
dev rc_pr    pfet_01v8_lvt [concat {w 4    l 0.35 nf 2} $pring]

# -- inverters: complements and bit drivers ------------------------------------
dev rc_nic   nfet_01v8     [concat {w 1    l 0.15 nf 1} $nring]
dev rc_pic   pfet_01v8     [concat {w 2    l 0.15 nf 1} $pring]
dev rc_nid   nfet_01v8     [concat {w 0.42 l 0.15 nf 1} $nring]
dev rc_pid   pfet_01v8     [concat {w 0.84 l 0.15 nf 1} $pring]
