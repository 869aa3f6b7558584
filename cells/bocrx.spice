* bocrx receive front end

* Macro
* The seven blocks as the drawn top joins them; inn, vp and top are labelled in the layout, so benches
* reach them as xdut.inn, xdut.vp and xdut.top in the schematic and in the extracted macro alike.
.subckt bocrx pin out vref clk bias_en amp_en conn hold cal osc_en clk_osc vdd vss
* Input path
Xiso pin top conn bias_en vdd vss isolation
Xcap top inn out vss cicf

* Amplifier
Xota vp inn out ibias_ota amp_en vdd vss ota

* Bias and precharge
Xbias bias_en ibias_ota ibias_pre ibias_cmp vdd vss bias
Xpre vp ibias_pre bias_en hold vdd vss precharge

* Calibration
Xcmp out vref inn vp clk cal hold ibias_cmp vdd vss comparator

* Clock of its own, for the sequencer
Xosc osc_en clk_osc vdd vss osc

.ends bocrx

* Amplifier core with the OTA's output as a port of its own
* Only the loop-gain bench uses it, to break the loop at the OTA's output, which the drawn macro
* joins inside; its blocks are simulated from their own extractions, without the top's wiring.
.subckt bocrx_core pin out ota_out inn vref clk bias_en amp_en conn hold cal osc_en clk_osc vdd vss
Xiso pin top conn bias_en vdd vss isolation
Xcap top inn out vss cicf
Xota vp inn ota_out ibias_ota amp_en vdd vss ota
Xbias bias_en ibias_ota ibias_pre ibias_cmp vdd vss bias
Xpre vp ibias_pre bias_en hold vdd vss precharge
Xcmp out vref inn vp clk cal hold ibias_cmp vdd vss comparator
Xosc osc_en clk_osc vdd vss osc
.ends bocrx_core
