Comparator packet step bench

* Supply and mid-supply reference
Vdd vdd 0 {vdd}
Vref_src vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 100p

* Precharged vp with its decoupling
Vvp_src vp_src 0 {vpre}
Rvp vp_src vp 3k
Cvp vp 0 80p

* Clock period, high phase between its 50 % points, and out's distance from vref
* A run may shorten the clock to the oscillator's fastest, 70 MHz with a 5.7 ns high phase, and bring
* out near balance, where the latch has least drive.
.param tper=20n thigh=10n vdiff=20m
.csparam tper_run={tper}

* Clock through 50 Ohm with 0.5 ns edges, rising edges at 10 ns + k tper
Vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n {thigh - 0.5n} {tper})
Rclk clk_src clk 50

* Sequencer outputs through 1 kOhm: Calibrate from 2 ns after the third rising edge
Vcal cal_src 0 pwl(0 0 {10n + 2*tper + 2n} 0 {10n + 2*tper + 2.5n} {vdd})
Rcal cal_src cal 1k
Vhold hold_src 0 pwl(0 {vdd} {10n + 2*tper + 2n} {vdd} {10n + 2*tper + 2.5n} 0)
Rhold hold_src hold 1k

* Bias current from the drawn bias block, enabled through the sequencer's 1 kOhm
* Its other two outputs sink into vdd, in place of the OTA and the precharge.
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Xbias bias_en vdd vdd ibias vdd 0 bias

* Amplifier output through 100 Ohm with its 5 pF load: vdiff above vref, then vdiff below from 3 ns
* before the thirteenth rising edge
Vout out_src 0 pwl(0 {vdd/2+vdiff} {10n + 12*tper - 3n} {vdd/2+vdiff} {10n + 12*tper - 2n} {vdd/2-vdiff})
Rout out_src out 100
Cout out 0 5p

Xdut out vref inn vp clk cal hold ibias vdd 0 comparator

* Count the charge that the comparator moves onto inn
Vqinn inn inn_net 0

* CF, five 0.4 pF units from inn to out
XCF1 inn_net out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF2 inn_net out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF3 inn_net out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF4 inn_net out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF5 inn_net out sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* CI, 52 units drawn as four strips of 13, to top held at vss by the isolation clamp
XCI1 inn_net 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=182
XCI2 inn_net 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=182
XCI3 inn_net 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=182
XCI4 inn_net 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=182

* OTA input device on inn, its channel held on
XMota_in vdd inn_net vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80 ad=116 as=116 pd=446.4 ps=456.4

* Spare CF, stepped by 1 V to weigh CF at this corner
Vcfw_in cfw_in 0 0
Vcfw_out cfw_out 0 pwl(0 0 10n 0 11n 1)
XCW1 cfw_in cfw_out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCW2 cfw_in cfw_out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCW3 cfw_in cfw_out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCW4 cfw_in cfw_out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCW5 cfw_in cfw_out sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.control
save i(vqinn) i(vcfw_in)
let tper = tper_run
let tstop = 10n + 17*tper
tran 20p $&tstop 0 0.1n

* Weigh CF, then four packets with out above vref and four with out below, each over whole clock cycles
* The windows start and end a quarter period before a rising edge.
let q_sig = i(vqinn)
let w_sig = i(vcfw_in)
set step_w_from = 5e-9
set step_w_to = 40e-9
let t_down_from = 10n + 7.75*tper
let t_down_to = 10n + 11.75*tper
let t_up_from = 10n + 12.75*tper
let t_up_to = 10n + 16.75*tper
set step_down_from = "$&t_down_from"
set step_down_to = "$&t_down_to"
set step_up_from = "$&t_up_from"
set step_up_to = "$&t_up_to"
set step_packets = 4
.include benches/meas/packet_step.ctl
echo "step_down_mv = $&step_down_mv"
echo "step_up_mv = $&step_up_mv"
* Charge of one packet, for the model
let packet_down_fc = 1e15*step_q_down/$step_packets
let packet_up_fc = -1e15*step_q_up/$step_packets
echo "packet_down_fc = $&packet_down_fc"
echo "packet_up_fc = $&packet_up_fc"
.endc

.end
