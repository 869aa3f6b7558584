Precharge settling bench

* Supply
Vdd vdd 0 {vdd}

* Sequencer outputs through its 1 kOhm, with 1 ns edges
* Hold is high while off; bias_en rises at 0.2 us and hold falls 1.0 us later, after 50 cycles of 50 MHz.
Vbias_en bias_en_src 0 pwl(0 0 200n 0 201n {vdd})
Rbias_en bias_en_src bias_en 1k
Vhold hold_src 0 pwl(0 {vdd} 1200n {vdd} 1201n 0)
Rhold hold_src hold 1k

* Bias block, enabled by the same bias_en
* Its other two sinks draw through diodes like their receivers' own.
.include cells/bias.spice
Xbias bias_en ibias_ota ibias ibias_cmp vdd 0 bias
XMota_dio ibias_ota ibias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmp_dio ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xdut vp ibias bias_en hold vdd 0 precharge

* OTA input on vp, about 1 pF of gate with its channel held on
XMinp vdd vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=48 ad=69.6 as=69.6 pd=273.4 ps=278.8

* Comparator's preset switch from vp to inn, driven by hold, and inn's 24 pF (CI + CF + Cp) of MIM
XMpin inn vp hold 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCinn1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=97
XCinn2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=97
XCinn3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=97
XCinn4 inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=97

.control
save v(vp) v(hold) v(inn)
tran 1n 5.3u 0 10n

* Find the hold edge
meas tran vsupply max v(hold) from=0 to=1u
let vhalf = vsupply/2
meas tran thold when v(hold)=vhalf fall=1

* vp when hold falls, and its final value 3 to 4 us later
meas tran vp_hold find v(vp) at=$&thold
let tfin0 = thold + 3u
let tfin1 = thold + 4u
meas tran vp_final avg v(vp) from=$&tfin0 to=$&tfin1

* Report only what was measured
if length(vp_hold) > 0
  if length(vp_final) > 0
    let vp_err_hold_mv = abs(vp_hold - vp_final)*1e3
    let vp_final_mv = vp_final*1e3
    echo "vp_err_hold_mv = $&vp_err_hold_mv"
    echo "vp_final_mv = $&vp_final_mv"
  end
end
rusage time
.endc
.end
