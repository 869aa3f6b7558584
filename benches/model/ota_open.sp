Model block: the OTA's open-loop gain in its place

* The OTA fed by the bias and precharge blocks, beside the comparator that shares inn, and loaded
* by CI and CF to quiet nodes, the output wire and 5 pF. inn is driven directly; a search puts out at vref.
* The driver includes the corner's models and the cells first.

* Supply and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 100p

* Controls of the Active phase through 1 kOhm, clock stopped low
Vhigh ctl_high 0 {vdd}
Rbias_en ctl_high bias_en 1k
Ramp_en ctl_high amp_en 1k
Rhold hold 0 1k
Rcal cal 0 1k
Rclk clk 0 50

* Blocks in their places
Xbias bias_en ibias_ota ibias_pre ibias_cmp vdd 0 bias
Xpre vp ibias_pre bias_en hold vdd 0 precharge
Xota vp inn out ibias_ota amp_en vdd 0 ota
Xcmp out vref inn vp clk cal hold ibias_cmp vdd 0 comparator

* Load: CI and CF from out to a node held by 1 GOhm, the output wire, 5 pF
Xload 0 nload out 0 cicf
Rnload nload 0 1g
Cwire_out out 0 0.2p
Cload out 0 5p

* inn driven directly; vtrim is the name that the search alters
Vtrim inn 0 dc 0.45 ac 1

* Hold for out, open until the capacitance at inn is weighed
Vouth outh 0 {vdd/2}
Routh out outh 1e12

.control
.include benches/meas/trim.ctl
let ota_vout = v(out)
echo "ota_trim_ok = $trim_ok"

* Open-loop gain A = -v(out)/v(inn)
ac dec 20 100 2g
let amag = mag(v(out))
let aph = 180/pi*cph(-v(out))
wrdata ota_ac.txt amag aph

* Output swing: sweep inn 20 mV either side of the point that sets out at vref, and keep the range
* of out where the OTA's incremental gain is at least a tenth of its peak, so that the closed loop's
* error stays within about a tenth of its small-signal value
let lo = $trim_now - 0.02
let hi = $trim_now + 0.02
dc vtrim $&lo $&hi 0.05m
let gdc = abs(deriv(v(out)))
let gkeep = gdc ge 0.1*vecmax(gdc)
let out_lo = vecmin(v(out) + (1 - gkeep)*100)
let out_hi = vecmax(v(out) - (1 - gkeep)*100)
echo "ota_out_lo = $&out_lo"
echo "ota_out_hi = $&out_hi"

* Capacitance at inn at 4 MHz, with out held at vref
alter vtrim dc = $trim_now
alter routh = 1m
ac lin 1 4meg 4meg
let cinn = abs(imag(i(vtrim)))/(2*pi*4e6)
let cinn_pf = cinn*1e12
echo "ota_cinn_pf = $&cinn_pf"
.endc
.end
