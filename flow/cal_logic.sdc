current_design cal_logic

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set asynchronous [get_ports {rst_n bias_ok gain}]
set outputs [get_ports {cmp cal trim[*] spare trim_limit}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n bias_ok gain cmp_in}]
set_load 0.01 $outputs

# strobe from the timing generator, passed to cmp while cal is low
set_input_delay -clock clk -max 20.0 [get_ports cmp_in]
set_input_delay -clock clk -min 1.0 [get_ports cmp_in]
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# asynchronous inputs go to two-flop synchronisers, so only their wire length is bounded
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous
