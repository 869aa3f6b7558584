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

* Clock through 50 Ohm, rising edges at 10 ns + k 20 ns
Vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
Rclk clk_src clk 50

* Sequencer outputs through 1 kOhm: Calibrate from 2 ns after the edge at 50 ns
Vcal cal_src 0 pwl(0 0 52n 0 52.5n {vdd})
Rcal cal_src cal 1k
Vhold hold_src 0 pwl(0 {vdd} 52n {vdd} 52.5n 0)
Rhold hold_src hold 1k

* Bias current from the drawn bias block, enabled through the sequencer's 1 kOhm
* Its other two outputs sink into vdd, in place of the OTA and the precharge.
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Xbias bias_en vdd vdd ibias vdd 0 bias

* Amplifier output through 100 Ohm with its 5 pF load: 20 mV above vref, then 20 mV below from 247 ns
Vout out_src 0 pwl(0 {vdd/2+0.02} 247n {vdd/2+0.02} 248n {vdd/2-0.02})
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
tran 20p 350n 0 0.1n

* Weigh CF, then four packets with out above vref and four with out below, each over whole clock cycles
let q_sig = i(vqinn)
let w_sig = i(vcfw_in)
set step_w_from = 5e-9
set step_w_to = 40e-9
set step_down_from = 165e-9
set step_down_to = 245e-9
set step_up_from = 265e-9
set step_up_to = 345e-9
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
