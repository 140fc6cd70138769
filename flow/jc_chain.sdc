# jc_chain: one combinational path from a to y, timed against a virtual clock.
set period_ns 10.0
set load_pf 0.01

create_clock -name vclk -period $period_ns
set_input_delay 0.0 -clock vclk [get_ports a]
set_output_delay 0.0 -clock vclk [get_ports y]
set_driving_cell -lib_cell jc_inv_x2 -pin Y [get_ports a]
set_load $load_pf [get_ports y]
