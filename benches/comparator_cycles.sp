Comparator packets through its threshold

* Supply and mid-supply reference
Vdd vdd 0 {vdd}
Vref_src vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 100p

* Precharged vp with its decoupling
Vvp_src vp_src 0 {vpre}
Rvp vp_src vp 3k
Cvp vp 0 80p

* Clock period, high phase between its 50 % points, and the ramp's reach either side of vref
* The default clock is the oscillator's fastest, 70 MHz, at its shortest high phase, 40 % of the period.
* out ramps down by 0.2 mV a cycle, so one cycle decides within 0.1 mV of the threshold, where the
* latch has least drive and must still resolve within the high phase.
.param tper=14.286n thigh=5.714n vramp=4m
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

* Amplifier output through 100 Ohm with its 5 pF load: vramp above vref, down to vramp below over
* 40 cycles from the sixth rising edge
Vout out_src 0 pwl(0 {vdd/2+vramp} {10n + 5*tper} {vdd/2+vramp} {10n + 45*tper} {vdd/2-vramp})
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
save i(vqinn) i(vcfw_in) v(xdut.ph1) v(vdd)
let tper = tper_run
let tstop = 10n + 52*tper
tran 20p $&tstop 0 0.1n

* Weigh CF, then the packet of each of 44 cycles, each cycle from one rise of ph1 to the next
let q_sig = i(vqinn)
let w_sig = i(vcfw_in)
let edge_sig = v(xdut.ph1)
meas tran cyc_vdd max v(vdd)
let cyc_half = cyc_vdd/2
set cyc_level = "$&cyc_half"
set step_w_from = 5e-9
set step_w_to = 40e-9
set cyc_first = 2
set cyc_count = 44
.include benches/meas/packet_cycles.ctl
echo "cyc_min_mv = $&cyc_min_mv"
echo "cyc_max_mv = $&cyc_max_mv"
echo "cyc_flips = $&cyc_flips"
.endc

.end
