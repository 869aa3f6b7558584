* Sequencer in co-simulation

* The compiled sequencer runs in Icarus through d_cosim. Counts are the defaults: Bias 50 cycles,
* Calibrate 125 cycles, and active_cycles = 0 so Active holds while start is high.
.subckt sequencer clk clk_osc clk_sel rst_n start bias_en amp_en conn hold cal phase1 phase0 osc_en clk_macro vdd
* Sample the analog inputs
aadc [clk clk_osc clk_sel rst_n start] [dclk dclk_osc dclk_sel drst dstart] seq_adc
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Tie the counts
apullup dhi seq_pullup
apulldown dlo seq_pulldown
.model seq_pullup d_pullup(load=1f)
.model seq_pulldown d_pulldown(load=1f)

* Run the logic
* Inputs are clk clk_osc clk_sel rst_n start, then bias_cycles, cal_cycles and active_cycles, most
* significant bit first. The logic has no delays of its own: those of the routed netlist follow.
aseq [dclk dclk_osc dclk_sel drst dstart
+  dlo dlo dhi dhi dlo dlo dhi dlo
+  dlo dhi dhi dhi dhi dhi dlo dhi
+  dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo]
+ [dclk_macro dosc_en dph1 dph0 dbias_en damp_en dconn dhold dcal] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"] delay=10p

* Delay the outputs as the routed netlist does at tt with 50 fF on each port
* clk_macro passes the clock mux and two clock buffers to its port buffer, 0.51 ns after clk rises
* and 0.63 ns after it falls, and that buffer (sky130_fd_sc_hd__clkdlybuf4s15_1) adds 0.15 ns before its
* load counts. The controls leave their flops 1.09 ns after clk rises and reach their ports, through the
* same buffer type, at 1.53 to 1.59 ns, so they change 0.55 ns after clk_macro, inside its high phase.
aclk_path dclk_macro dclk_late seq_clock_path
.model seq_clock_path d_buffer(rise_delay=0.64n fall_delay=0.76n input_load=1f)
aout_osc_en dosc_en losc_en seq_output_path
aout_ph1 dph1 lph1 seq_output_path
aout_ph0 dph0 lph0 seq_output_path
aout_bias_en dbias_en lbias_en seq_output_path
aout_amp_en damp_en lamp_en seq_output_path
aout_conn dconn lconn seq_output_path
aout_hold dhold lhold seq_output_path
aout_cal dcal lcal seq_output_path
.model seq_output_path d_buffer(rise_delay=0.98n fall_delay=0.98n input_load=1f)

* Drive clk_macro as its port buffer does
* Its Liberty delay at tt grows by 6.5 ns/pF rising and 5.4 ns/pF falling, about 0.69 x 9 kOhm, on a
* 0.02 ns intrinsic edge.
aclk_dac [dclk_late] [sclk_macro] seq_clock_dac
.model seq_clock_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p)
Rclk_macro sclk_macro clk_macro 9k

* Drive the controls and osc_en with 1 ns edges through 1 kOhm
adac [losc_en lph1 lph0 lbias_en lamp_en lconn lhold lcal] [sosc_en ph1 ph0 sbias_en samp_en sconn shold scal] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n)
Rosc_en sosc_en osc_en 1k
Rph1 ph1 phase1 1k
Rph0 ph0 phase0 1k
Rbias_en sbias_en bias_en 1k
Ramp_en samp_en amp_en 1k
Rconn sconn conn 1k
Rhold shold hold 1k
Rcal scal cal 1k
.ends sequencer
