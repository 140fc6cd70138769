# jc_johnson: the clock at port clk, through one jc_bibuf_x4 (clock_driver)
# to the latch pairs; the outputs q timed against it.
#
# Period 20 ns.  Its half period, 10 ns, meets the rated half periods of the
# cells on the clock net (min_pulse_width, liberty/jc_slow.lib): jc_inv_x2 A
# 8.486 ns low, jc_bibuf_x4 A 8.259 ns high; 1.5 ns to spare, and this binds
# first.  Each latch has a half period to pass its bit from GATE to Q (about
# 3 ns at slow) after its clock driver (about 2 ns), which both edges share.
set period_ns 20.0
# a quarter period outside the block
set output_delay_ns 5.0
set load_pf 0.01

create_clock -name clk -period $period_ns [get_ports clk]
set_driving_cell -lib_cell jc_inv_x2 -pin Y [get_ports clk]
set_output_delay $output_delay_ns -clock clk [get_ports q*]
set_load $load_pf [get_ports q*]
