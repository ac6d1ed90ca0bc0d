# ----------------------------------------------------------------------------
# integ2_rc_devices.tcl  integ2_rc's devices from the kit's Magic generators
# ----------------------------------------------------------------------------
# Run from the project's root by layout/integ2_rc.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/integ2_rc_devices.tcl
# Finger widths are the schematic's W / nf; the drawn nets are wired in
# integ2_rc.py. Magic extracts a generated resistor's l as the l given here.

set out build/gds/devices/integ2_rc
file mkdir $out

source layout/devices.tcl

# met1 on the ring side that meets the rail: NMOS below, PMOS above
set nring {guard 1 viagb 100}
set pring {guard 1 viagt 100}

# -- C2 unit and sense caps ----------------------------------------------------
# The top-plate contact covers 2% of the plate, at its west edge, so that
# little metal 4 lies over the bottom plate.
dev i2_cu    cap_mim_m3_1 {w 7.75 l 7.75 ccov +2}
dev i2_cs    cap_mim_m3_1 {w 10   l 10   ccov 2}

# -- resistor arrays -----------------------------------------------------------
# R2: 20 segments and a dummy at each end; sense: 32 and two dummies
dev i2_rin   res_high_po_1p41 {w 1.0  l 57.14 nx 22 guard 1 viagl 100 viagr 100}
dev i2_rs    res_high_po_0p35 {w 0.35 l 61.85 nx 34 guard 1 viagl 100 viagr 100}

# -- bit switches (0.375 um a unit, none under 0.42) ---------------------------
dev i2_n0    nfet_01v8_lvt [concat {w 0.42 l 0.15 nf 1} $nring]
dev i2_p0    pfet_01v8_lvt [concat {w 0.42 l 0.35 nf 1} $pring]
dev i2_n1    nfet_01v8_lvt [concat {w 0.75 l 0.15 nf 1} $nring]
dev i2_p1    pfet_01v8_lvt [concat {w 0.75 l 0.35 nf 1} $pring]
dev i2_n2    nfet_01v8_lvt [concat {w 1.5  l 0.15 nf 1} $nring]
dev i2_p2    pfet_01v8_lvt [concat {w 1.5  l 0.35 nf 1} $pring]
dev i2_n3    nfet_01v8_lvt [concat {w 3    l 0.15 nf 1} $nring]
dev i2_p3    pfet_01v8_lvt [concat {w 3    l 0.35 nf 1} $pring]
dev i2_n4    nfet_01v8_lvt [concat {w 3    l 0.15 nf 2} $nring]
dev i2_p4    pfet_01v8_lvt [concat {w 3    l 0.35 nf 2} $pring]

# -- reset switches ------------------------------------------------------------
dev i2_nr    nfet_01v8_lvt [concat {w 1    l 0.15 nf 1} $nring]
dev i2_pr    pfet_01v8_lvt [concat {w 1    l 0.35 nf 1} $pring]

# -- inverters: reset complement and bit drivers -------------------------------
dev i2_nic   nfet_01v8     [concat {w 1    l 0.15 nf 1} $nring]
dev i2_pic   pfet_01v8     [concat {w 2    l 0.15 nf 1} $pring]
dev i2_nid   nfet_01v8     [concat {w 0.42 l 0.15 nf 1} $nring]
dev i2_pid   pfet_01v8     [concat {w 0.84 l 0.15 nf 1} $pring]

quit -noprompt
