bocrx bias start-up bench

* Supply ramp, then enable through the sequencer's 1 kOhm output
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en_src 0 pwl(0 0 20u 0 20.001u {vdd})
Ren en_src bias_en 1k

Xdut bias_en ibias_ota_meas ibias_pre ibias_cmp vdd 0 bias

* Next stages as in Off and Bias: OTA off, hold high, comparator idle
Vmeas_ota ibias_ota ibias_ota_meas 0
Xota vp inn out ibias_ota amp_en vdd 0 ota
Xpre vp ibias_pre bias_en hold vdd 0 precharge
Xcmp out vref inn vp clk cal hold ibias_cmp vdd 0 comparator
Ramp_en amp_en 0 1k
Rcal cal 0 1k
Rclk clk 0 50
Rhold hold vdd 1k
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 100p
Cout out 0 5p
Cinn inn 0 2p

.control
save i(vmeas_ota) i(vdd) v(bias_en) v(vdd)
tran 2n 24u

* Final current and off current
let ibias = i(vmeas_ota)
meas tran ifinal avg ibias from=23u to=24u
meas tran ioff avg i(vdd) from=18u to=19.9u
meas tran vsupply max v(vdd)
let vhalf = vsupply/2
meas tran ten when v(bias_en)=vhalf rise=1

* Last entry into the 10 % band
let settle_sig = ibias
let band = 0.1*ifinal
set settle_final = "$&ifinal"
set settle_band = "$&band"
set settle_t0 = "$&ten"
.include benches/meas/settle.ctl

* No start if the final current is under half the design value
set start_final = "$&ifinal"
set start_least = 10e-6
set start_t0 = "$&ten"
set start_tend = 24e-6
.include benches/meas/start.ctl
echo "start_us = $&start_us"
let ibias_ua = ifinal*1e6
let off_ua = -ioff*1e6
echo "ibias_ua = $&ibias_ua"
echo "off_ua = $&off_ua"
.endc
.end
