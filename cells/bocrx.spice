* bocrx receive front end

* Amplifier core
* ota_out is joined to out in the top; the loop-gain bench opens that joint, and the small-signal
* benches reach inn for their DC path.
.subckt bocrx_core pin out ota_out inn vref clk bias_en amp_en conn hold cal vdd vss
* Input path
Xiso pin top conn bias_en vdd vss isolation
Xcap top inn out vss cicf

* Amplifier
Xota vp inn ota_out ibias_ota amp_en vdd vss ota

* Bias and precharge
Xbias bias_en ibias_ota ibias_pre ibias_cmp vdd vss bias
Xpre vp ibias_pre bias_en hold vdd vss precharge

* Calibration
Xcmp out vref inn vp clk cal hold ibias_cmp vdd vss comparator

* Estimated wire loads between blocks
* inn is kept short and shielded; its estimate counts toward Cp in the noise gain.
Cwire_inn inn vss 0.3p
Cwire_out out vss 0.2p
Cwire_vp vp vss 0.1p
Cwire_top top vss 0.2p
Cwire_ibias_ota ibias_ota vss 50f
Cwire_ibias_pre ibias_pre vss 50f
Cwire_ibias_cmp ibias_cmp vss 50f
.ends bocrx_core

* Top
.subckt bocrx pin out vref clk bias_en amp_en conn hold cal vdd vss
Xcore pin out out inn vref clk bias_en amp_en conn hold cal vdd vss bocrx_core
.ends bocrx
