# gcg_sreg8 -- written by block/sdc.tcl from block/spec.tcl; do not edit
create_clock -name clk -period 10.0 [get_ports {clk}]
set_clock_uncertainty -setup 0.2 [get_clocks {clk}]
set_clock_uncertainty -hold 0.1 [get_clocks {clk}]
set_input_delay 2.0 -clock [get_clocks {clk}] [all_inputs -no_clocks]
set_output_delay 2.0 -clock [get_clocks {clk}] [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 0.5 [current_design]
set_max_capacitance 0.05 [current_design]
set_max_fanout 8 [current_design]
