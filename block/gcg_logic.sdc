# gcg_logic: combinational; a virtual clock times the input -> output paths
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
