current_design lesgain_logic

# clock
create_clock -name clk -period 35.714 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the comparator clock leaves the block as ~clk & cmp_en. It is combinational,
# because otherwise OpenSTA takes its late latency through the cmp_en register.
create_generated_clock -name clkc -source [get_ports clk] -combinational -invert [get_ports clkc]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n mode[*] cmp}]
set_load 0.005 [all_outputs]

# comparator decision, latch and level shifter, counted from clkc at the port.
# cmp is then held by the comparator's latch until the next decision.
set_input_delay -clock clkc -max 8.0 [get_ports cmp]
set_input_delay -clock clkc -min 0.5 [get_ports cmp]

# array switches and results
set data_outputs [get_ports {track sel en_u en_h xu[*] yu[*] xh[*] yh[*] code[*] gain word[*] valid}]
set_output_delay -clock clk -max 5.0 $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

# rst_n asserts asynchronously and mode may change at any time. Both land on
# the first stage of a two-flop synchroniser, so only their delay is bounded
# and their hold is not checked.
set_input_delay -clock clk 0 [get_ports {rst_n mode[*]}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n mode[*]}]
set_false_path -hold -from [get_ports {rst_n mode[*]}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
