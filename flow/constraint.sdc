# Sequencer timing constraints

current_design bocrx_seq

# Bench clock, 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# The clock, start and the counts come from the meter's controller through an ordinary output
# buffer. The controls drive switch gates and enable inverters in the analog blocks, about 20 fF,
# plus the wiring across the front end, so 50 fF is allowed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Constrain the counts as synchronous inputs
# The controller writes them in Off from the same clock, so they get 30 % of the period and no
# hold credit.
set count_ports [get_ports {bias_cycles[*] cal_cycles[*] active_cycles[*]}]
set_input_delay -clock clk -max 6.0 $count_ports
set_input_delay -clock clk -min 0.0 $count_ports

# Bound the asynchronous inputs
# start has no relation to clk and enters a two-flop synchroniser, and rst_n clears the reset
# synchroniser with no clock. Each keeps a bound of one quarter period to its first flops, without
# clock latency, and no hold check, because a change that misses an edge is taken at the next one.
set async_ports [get_ports {start rst_n}]
set_input_delay -clock clk 0.0 $async_ports
set_max_delay 5.0 -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports

# Time the controls to the falling clock edge
# The comparator takes cal while clk is low, so every control must settle within the high half of
# the cycle. The analog blocks sample nothing on the rising edge, so no hold time is asked.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
