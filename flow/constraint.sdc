# cesta_seq constraints

current_design cesta_seq

# Clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Synchronous ports
# Every port is given 2 ns of the period outside the block. rst_n reaches the registers
# without a synchroniser, so its release must come from the clk domain and its recovery and
# removal are timed against the same budget. test_mode also passes a synchroniser inside,
# but is timed here as a plain input, which is the stricter bound.
set inputs [get_ports {rst_n test_mode}]
set outputs [get_ports {sel_sns sel_ref sel_tst sdo}]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Oscillator input
# osc has no phase relation to clk and enters a two-flop synchroniser. The bound keeps
# the wire to the first stage short, and the hold check on it means nothing.
set_input_delay -clock clk 0.0 [get_ports osc]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports osc]
set_false_path -hold -from [get_ports osc]
