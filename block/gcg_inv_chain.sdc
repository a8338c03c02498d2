# gcg_inv_chain: combinational; a virtual clock times the path a -> y
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [get_ports y]
