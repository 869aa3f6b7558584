bocrx wake and calibration bench

.include cells/bocrx.spice
.include benches/disc.spice
.include benches/sequencer.spice

.param tstart=0.5u
* The bench's own 50 MHz clock
.param clock_osc=0
.include benches/window.spice

* Transducer at rest
Vs src 0 0

.control
save v(vdd) v(out) v(vref) v(pin) v(xdut.vp) v(hold) v(cal) v(start) v(clk) i(vdd)
tran 0.5n 7.5u 0 5n
let tend = 7.5u
let twin = tend - 1u

* Find the phase edges
meas tran vsupply max v(vdd)
let vhalf = vsupply/2
meas tran tstart when v(start)=vhalf rise=1
meas tran thold when v(hold)=vhalf fall=1
meas tran tcalr when v(cal)=vhalf rise=1
meas tran tcalf when v(cal)=vhalf fall=1

* Settled values over the last 1 us of Active
meas tran out_final avg v(out) from=$&twin to=$&tend
meas tran vref_final avg v(vref) from=$&twin to=$&tend
meas tran vp_final avg v(xdut.vp) from=$&twin to=$&tend
meas tran pin_final avg v(pin) from=$&twin to=$&tend
meas tran idd_active avg i(vdd) from=$&twin to=$&tend
meas tran idd_off avg i(vdd) from=300n to=480n

* Time of the last exit from the 10 mV band
let settle_sig = v(out)
set settle_final = "$&out_final"
set settle_band = 0.01
set settle_t0 = "$&tstart"
.include benches/meas/settle.ctl

* Output error that the first decision sees, on the first gated clock edge after cal rises
* It holds the OTA's wake transient as well as its offset, so it is printed as the wake step.
let tfirst = 10.25n + ceil((tcalr - 10.25n)/20n)*20n
if tfirst - tcalr < 10n
  let tfirst = tfirst + 20n
end
let tpre = tfirst - 1n
meas tran out_pre find v(out) at=$&tpre
meas tran vref_pre find v(vref) at=$&tpre

* Size of the last packet, on the last clock edge before cal falls
* The closed loop takes most of a second period to move out by a whole packet, so the step is read 39 ns on.
let tlast = 10.25n + floor((tcalf - 10.25n)/20n)*20n
let tl_before = tlast - 1n
let tl_after = tlast + 39n
meas tran out_before find v(out) at=$&tl_before
meas tran out_after find v(out) at=$&tl_after

* Precharge error when hold and cal fall, pin at the end of Calibrate
meas tran vp_hold find v(xdut.vp) at=$&thold
meas tran vp_cal find v(xdut.vp) at=$&tcalf
meas tran pin_cal find v(pin) at=$&tcalf

* Report
let offset_mv = abs(out_final - vref_final)*1e3
let wake_step_mv = (out_pre - vref_pre)*1e3
let supply_ma = -idd_active*1e3
let off_ua = -idd_off*1e6
let vp_err_hold_mv = (vp_hold - vp_final)*1e3
let vp_err_cal_mv = (vp_cal - vp_final)*1e3
let pin_cal_mv = pin_cal*1e3
let pin_active_mv = pin_final*1e3
let last_step_mv = (out_after - out_before)*1e3
echo "settle_us = $&settle_us"
echo "offset_mv = $&offset_mv"
echo "wake_step_mv = $&wake_step_mv"
echo "supply_ma = $&supply_ma"
echo "off_ua = $&off_ua"
echo "vp_err_hold_mv = $&vp_err_hold_mv"
echo "vp_err_cal_mv = $&vp_err_cal_mv"
echo "pin_cal_mv = $&pin_cal_mv"
echo "pin_active_mv = $&pin_active_mv"
echo "last_step_mv = $&last_step_mv"

* Waveforms for the datasheet plot
wrdata wake_wave.txt v(out) v(vref) v(xdut.vp) v(hold) v(cal)

* Log the analysis time for the run-time table
rusage time
.endc
.end
