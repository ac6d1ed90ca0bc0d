# ----------------------------------------------------------------------------
# constraint.sdc  calibration FSM at 2.56 MHz
# ----------------------------------------------------------------------------
# One clock on port clk. Some registers take its rising edge and some its
# falling edge, so paths between the two halves are timed over half a period,
# as OpenSTA does by default for one clock on both edges.
current_design cal_fsm

set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ideal until the tree is built; the flow reads this file again after it.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# The comparator's latch drives q at most 3 ns after the rising edge (row
# cmp_delay); the budget leaves room for the wire and a buffer. The benches
# release rst_n a quarter period after a rising edge, clear of both edges.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk q rst_n}]
set_input_delay -clock clk -max 10.0 [get_ports q]
set_input_delay -clock clk -min 1.0 [get_ports q]
set_input_delay -clock clk -max [expr { $period / 4.0 }] [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# Outputs drive the kit's buf_2 and buf_4 ahead of the analog core, as in
# cells/fsm_cosim.spice: 10 fF with the wire, settled 20 ns before the edge.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_max_transition 1.5 [current_design]

# Cell and wire delay spread on the kit's Liberty corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
