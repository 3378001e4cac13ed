current_design felhr_ctrl
create_clock -name clk -period 25.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_clock_uncertainty 0.1000 clk
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ready}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
