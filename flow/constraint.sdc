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

# Outputs
set outputs [get_ports {en busy sel_sns sel_sns2 sel_ref sel_tst sdo}]
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Asynchronous inputs
# Every input has no phase relation to clk. osc, start, test_mode, diff and nsel enter two-flop
# synchronisers, and rst_n reaches only the two flops of the reset synchroniser. The bound
# keeps each wire to its first stage short, and a hold or removal check on them means nothing.
set asynchronous [get_ports {rst_n start test_mode diff nsel[*] osc}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay -ignore_clock_latency 2.0 -from $asynchronous
set_false_path -hold -from $asynchronous
