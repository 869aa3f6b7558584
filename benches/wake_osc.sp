bocrx wake and calibration bench on the macro's own oscillator

.include cells/bocrx.spice
.include benches/disc.spice
.include benches/sequencer.spice

.param tstart=0.2u
* The macro's own oscillator, through the sequencer's clock select; the bench's clock stays low
.param clock_osc=1
.include benches/window.spice

* Transducer at rest
Vs src 0 0

.control
save v(vdd) v(out) v(vref) v(xdut.vp) v(bias_en) v(hold) v(cal) v(start) v(clk) v(clk_osc) i(vdd)
* The oscillator runs through the whole window, and its RC period needs short steps: with a 5 ns
* largest step and the co-simulation's loose truncation tolerance it ran 6.5 % fast at tt; with
* 0.2 ns it is within 0.2 % of the oscillator's own bench. Active is measured over 5 to 6 us, after
* Calibrate has ended at 38 MHz.
tran 0.2n 6u 0 0.2n
let tend = 6u
let twin = tend - 1u

* Find the phase edges
meas tran vsupply max v(vdd)
let vhalf = vsupply/2
meas tran tstart when v(start)=vhalf rise=1
meas tran tbias when v(bias_en)=vhalf rise=1
meas tran thold when v(hold)=vhalf fall=1
meas tran tcalf when v(cal)=vhalf fall=1

* Clock frequency over 100 periods of Bias and Calibrate
meas tran tclk10 when v(clk)=vhalf rise=10
meas tran tclk110 when v(clk)=vhalf rise=110
meas tran tosc10 when v(clk_osc)=vhalf rise=10
meas tran tosc110 when v(clk_osc)=vhalf rise=110

* Settled values over the last 1 us of Active, with the oscillator still running
meas tran out_final avg v(out) from=$&twin to=$&tend
meas tran vref_final avg v(vref) from=$&twin to=$&tend
meas tran vp_final avg v(xdut.vp) from=$&twin to=$&tend
meas tran idd_active avg i(vdd) from=$&twin to=$&tend

* Time of the last exit from the 10 mV band
let settle_sig = v(out)
set settle_final = "$&out_final"
set settle_band = 0.01
set settle_t0 = "$&tstart"
.include benches/meas/settle.ctl

* Precharge error when hold and cal fall
meas tran vp_hold find v(xdut.vp) at=$&thold
meas tran vp_cal find v(xdut.vp) at=$&tcalf

* Report
let offset_mv = abs(out_final - vref_final)*1e3
let clk_mhz = 100/(tclk110 - tclk10)/1e6
let osc_mhz = 100/(tosc110 - tosc10)/1e6
let bias_us = (thold - tbias)*1e6
let supply_ma = -idd_active*1e3
let vp_err_hold_mv = (vp_hold - vp_final)*1e3
let vp_err_cal_mv = (vp_cal - vp_final)*1e3
echo "settle_us = $&settle_us"
echo "offset_mv = $&offset_mv"
echo "clk_mhz = $&clk_mhz"
echo "osc_mhz = $&osc_mhz"
echo "bias_us = $&bias_us"
echo "supply_ma = $&supply_ma"
echo "vp_err_hold_mv = $&vp_err_hold_mv"
echo "vp_err_cal_mv = $&vp_err_cal_mv"

* Log the analysis time for the run-time table
rusage time
.endc
.end
