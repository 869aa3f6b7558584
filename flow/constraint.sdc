# Sequencer timing constraints

current_design bocrx_seq

# Bench clock at 50 MHz, and the oscillator at the top of its range, 70 MHz
# clk_sel is static and changes only under reset, so the two clocks never meet in a flop.
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name clk_osc -period 14.286 -waveform {0.0 5.714} [get_ports clk_osc]
set_clock_groups -logically_exclusive -group clk -group clk_osc

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# The bench clock, start, clk_sel and the counts come from the meter's controller through an
# ordinary output buffer, and clk_osc from the oscillator's output stage, taken as the same. The
# controls drive switch gates and enable inverters in the analog blocks, about 20 fF,
# plus the wiring across the front end, so 50 fF is allowed, and the same on the macro's clock.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Leave the counts and the clock select untimed
# The counts are taken into registers only in Off, and the controller holds them from before start
# rises until the window begins, so they are static when taken. clk_sel changes only under reset.
set static_ports [get_ports {bias_cycles[*] cal_cycles[*] active_cycles[*] clk_sel}]
set_input_delay -clock clk 0.0 $static_ports
set_input_delay -clock clk_osc 0.0 -add_delay $static_ports
set_false_path -from $static_ports

# Bound the asynchronous inputs
# start has no relation to either clock and enters a two-flop synchroniser, and rst_n clears the
# reset synchroniser with no clock. Each keeps a bound of one quarter of the shorter period to its
# first flops, without clock latency, and no hold check, because a change that misses an edge is
# taken at the next one.
set async_ports [get_ports {start rst_n}]
set_input_delay -clock clk 0.0 $async_ports
set_input_delay -clock clk_osc 0.0 -add_delay $async_ports
set_max_delay 3.5 -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports

# Bound the oscillator enable and the macro's clock the same way
# osc_en starts and stops the oscillator, which has no timing relation to anything here. clk_macro
# is the reference of the controls below; its own delay from the clock that it passes on is held to
# a quarter period too.
set_output_delay -clock clk 0.0 [get_ports osc_en]
set_output_delay -clock clk_osc 0.0 -add_delay [get_ports osc_en]
set_max_delay 3.5 -ignore_clock_latency -to [get_ports osc_en]
set_false_path -hold -to [get_ports osc_en]
set_max_delay 3.5 -from [get_ports {clk clk_osc}] -to [get_ports clk_macro]

# Time the controls against the macro's own clock
# The comparator takes cal while clk is low, so every control must change after clk_macro rises and
# settle before it falls: within 10 ns of the bench clock, and within 5.7 ns at 70 MHz and 40 % duty.
set control_ports [get_ports {phase[*] bias_en amp_en conn hold cal}]
set macro_clock [get_ports clk_macro]
set_output_delay -clock clk -reference_pin $macro_clock -min 0.0 $control_ports
set_output_delay -clock clk -clock_fall -reference_pin $macro_clock -max 0.0 -add_delay $control_ports
set_output_delay -clock clk_osc -reference_pin $macro_clock -min 0.0 -add_delay $control_ports
set_output_delay -clock clk_osc -clock_fall -reference_pin $macro_clock -max 0.0 -add_delay $control_ports
