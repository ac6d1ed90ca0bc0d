# ----------------------------------------------------------------------------
# devices.tcl  the kit's Magic generator call that every leaf's device list uses
# ----------------------------------------------------------------------------
# Sourced by layout/LEAF_devices.tcl once it has set out, the leaf's device
# folder. dev NAME TYPE PARAMS draws the kit's device TYPE (nfet_01v8,
# cap_mim_m3_1, res_high_po_2p85, ...) from its defaults with PARAMS set, and
# writes it to $out/NAME.gds; layout/draw.py reads the NAMEs from the leaf's
# file.

proc dev {name type params} {
    global out
    load $name -force
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {k v} $params {dict set p $k $v}
    sky130::sky130_fd_pr__${type}_draw $p
    select top cell
    gds write $out/$name.gds
}
