# felhr_ctrl at 40 MHz
current_design felhr_ctrl

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# en and rst_n only clear the flops and reach the rest through the two-flop
# synchroniser, so they get no input delay and stay untimed.

# the enables drive analog blocks, which sample nothing
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5 % on cells and nets, early and late, in every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
