# ----------------------------------------------------------------------------
# figures.tcl  routed FSM at one Liberty corner: worst slacks and antennas
# ----------------------------------------------------------------------------
# openroad -no_init -exit flow/figures.tcl, with FIGURES_LIB (one Liberty
# file), FIGURES_ODB, FIGURES_SPEF, FIGURES_SDC, FIGURES_PATHS (a report of the
# paths that set the slacks) and FIGURES_OUT, which gets "name = value"
# lines: setup_ns, hold_ns and, with FIGURES_ANTENNAS=1, antenna_nets (nets
# that break the antenna rule). Any error ends openroad with a non-zero status
# before FIGURES_OUT is written.

foreach name {FIGURES_LIB FIGURES_ODB FIGURES_SPEF FIGURES_SDC FIGURES_PATHS FIGURES_OUT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
foreach name {FIGURES_LIB FIGURES_ODB FIGURES_SPEF FIGURES_SDC} {
  if { ![file readable $::env($name)] } {
    error "$name: cannot read $::env($name)"
  }
}

read_liberty $::env(FIGURES_LIB)
read_db $::env(FIGURES_ODB)

# The committed constraints as they stand once the tree is built.
set ::clock_tree_built 1
read_sdc $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FIGURES_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# For the log: the tree's dummy loads drive nothing and stay unannotated.
report_parasitic_annotation -report_unannotated
# An unconstrained endpoint, a loop or an unclocked register would hide a path.
if { ![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks] } {
  error "check_setup is not clean"
}

set paths [open $::env(FIGURES_PATHS) w]
puts $paths "Liberty: $::env(FIGURES_LIB)"
close $paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $::env(FIGURES_PATHS)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $::env(FIGURES_PATHS)

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  # OpenSTA gives a huge number when no path is timed at all
  if { abs($value) > 1e6 } {
    error "no $name path is timed (worst slack $value ns)"
  }
}
set lines [list [format "setup_ns = %.4f" $setup] [format "hold_ns = %.4f" $hold]]
if { [info exists ::env(FIGURES_ANTENNAS)] && $::env(FIGURES_ANTENNAS) eq "1" } {
  lappend lines "antenna_nets = [check_antennas]"
}

set out [open $::env(FIGURES_OUT) w]
puts $out [join $lines "\n"]
close $out
