# agc_ctrl at 100 MHz
set period 10.0
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]
set_input_delay [expr {$period * $io_fraction}] -clock clk $inputs
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]

# asynchronous inputs
# mode and cmp each land on a two-flop synchroniser, so their hold check means nothing
# and only the wire to the first stage is bounded. rst_n is released by the bench away
# from the clock and keeps its recovery and removal checks.
set_false_path -hold -from [get_ports {mode[*] cmp}]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports {mode[*] cmp}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
