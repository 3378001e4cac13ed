# felhr_ctrl at 40 MHz
current_design felhr_ctrl

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# en and rst_n are asynchronous. They clear the flops at once and reach the clock gate,
# whose latch takes them only while clk is low, so they get no input delay and no path
# from them is timed.

# The enables drive analog blocks, which sample nothing. A fifth of the period keeps
# the outputs timed and their wires short.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5 % on cells and nets, early and late, in every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
