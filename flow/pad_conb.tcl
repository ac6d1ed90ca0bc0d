# ----------------------------------------------------------------------------
# pad_conb.tcl  keep a site free either side of each tie cell
# ----------------------------------------------------------------------------
# conb_1 beside some cells breaks the kit's npc.2 rule; the padding holds for
# every legalisation that follows in the same step.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
