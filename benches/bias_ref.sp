bocrx bias reference current bench

* Ramp the supply, then enable through the sequencer's 1 kOhm output with a 1 ns edge
Vdd vdd 0 pwl(0 0 2u {vdd})
Ven en_src 0 pwl(0 0 3u 0 3.001u {vdd})
Ren en_src bias_en 1k

Xdut bias_en ibias_ota_meas ibias_pre_meas ibias_cmp_meas vdd 0 bias

* Load the OTA's sink with its bias diode and always-on switch (cells/ota.spice XMdiode, XMswd)
Vmeas_ota ibias_ota ibias_ota_meas 0
XMdiode ibias_ota ibias_ota diode_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMswd diode_s 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load the precharge's sink with its four low-threshold reference diodes (cells/precharge.spice XMref1-4)
Vmeas_pre ibias_pre ibias_pre_meas 0
XMref1 ibias_pre ibias_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMref2 ibias_pre ibias_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMref3 ibias_pre ibias_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMref4 ibias_pre ibias_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16

* Load the comparator's sink with its series switch, on, and low-threshold diode (cells/comparator.spice XMbsw, XMbdio)
Vmeas_cmp ibias_cmp ibias_cmp_meas 0
XMbsw pbias vdd ibias_cmp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vmeas_ota) i(vmeas_pre) i(vmeas_cmp)
tran 1n 8u 0 10n

* Take the reference as the OTA sink's current over the last microsecond, 4 us after the enable edge
let iref = -1
meas tran iref avg i(vmeas_ota) from=7u to=8u
if iref > 0
  let iref_ua = iref*1e6
  echo "iref_ua = $&iref_ua"
end

* Print the other two sinks into their receivers, for the mirror ratios
let ipre = -1
meas tran ipre avg i(vmeas_pre) from=7u to=8u
if ipre > 0
  let ipre_ua = ipre*1e6
  echo "ipre_ua = $&ipre_ua"
end
let icmp = -1
meas tran icmp avg i(vmeas_cmp) from=7u to=8u
if icmp > 0
  let icmp_ua = icmp*1e6
  echo "icmp_ua = $&icmp_ua"
end
.endc
.end
