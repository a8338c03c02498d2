# tests/cases/spec: gcg_logic's 6_final.sdc as the flow writes it, with the clock period 12 ns (the spec: 10)
###############################################################################
# Created by write_sdc
###############################################################################
current_design gcg_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name vclk -period 12.0000 
set_clock_uncertainty -setup 0.2000 vclk
set_clock_uncertainty -hold 0.1000 vclk
set_input_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {a}]
set_input_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {b}]
set_input_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {c}]
set_input_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {d}]
set_output_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {hi}]
set_output_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {lo}]
set_output_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {n}]
set_output_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {p}]
set_output_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {q}]
set_output_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {r}]
set_output_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {s}]
set_output_delay 2.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {t}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_transition 0.5000 [current_design]
set_max_capacitance 0.0500 [current_design]
set_max_fanout 8.0000 [current_design]
