bocrx transmit and echo bench

.include cells/bocrx.spice
.include benches/disc.spice
.include benches/sequencer.spice

.param tstart=3u
* The bench's own 50 MHz clock
.param clock_osc=0
.include benches/window.spice

* Transmitter, released at 2.0 us with the pin at 0 V
.param trelease=2.0u
.include benches/transmitter.spice

* Echo: a 4 MHz burst in series with the disc from 7.5 us, 5 mV unless the run sets burst_amp
* burst_cycles above 0 ends the burst after that many cycles (a second source cancels it) and
* echo_stop sets the run's length, for the overload case outside CI.
.param burst_amp=5m burst_cycles=0 echo_stop=11u
Vs src mid sin(0 {burst_amp} 4meg 7.5u)
Vs_end mid 0 sin(0 {-burst_amp*min(burst_cycles, 1)} 4meg {7.5u + max(burst_cycles, 1)/4meg})
Vecho_stop echo_stop_node 0 {echo_stop}
Vburst_end burst_end_node 0 {7.5u + burst_cycles/4meg}

.control
save v(vdd) v(out) v(vref) v(pin) v(src) v(xdut.top) v(start) v(cal)
let echo_stop = @vecho_stop[dc]
tran 0.5n $&echo_stop 0 2n

* Transmit figures
meas tran vsupply max v(vdd)
let vhalf = vsupply/2
meas tran tstart when v(start)=vhalf rise=1
meas tran pin_peak max v(pin) from=250n to=2u
meas tran core_peak max v(xdut.top) from=250n to=2.5u
meas tran pin_start find v(pin) at=$&tstart

* R_pin's peak current and energy a pulse, from the pin's voltage and R_pin's 994 Ohm at tt
let pin_sq = v(pin)*v(pin)
meas tran pin_sq_int integ pin_sq from=250n to=2u

* Gain over the middle eight cycles of the burst
let burst_out = v(out)
let burst_in = v(src)
set burst_from = 8.5e-6
set burst_to = 10.5e-6
set burst_freq = 4e6
.include benches/meas/burst_gain.ctl
meas tran out_mean avg v(out) from=8.5u to=10.5u
meas tran out_max max v(out) from=8.5u to=10.5u
meas tran out_min min v(out) from=8.5u to=10.5u

let pin_peak_v = pin_peak
let core_peak_v = core_peak
let pin_start_mv = pin_start*1e3
let rpin_peak_ma = pin_peak/994*1e3
let rpin_energy_nj = pin_sq_int/994*1e9
let out_mean_v = out_mean
echo "gain_db = $&gain_db"
echo "gain_pp_db = $&gain_pp_db"
echo "pin_peak_v = $&pin_peak_v"
echo "core_peak_v = $&core_peak_v"
echo "pin_start_mv = $&pin_start_mv"
echo "rpin_peak_ma = $&rpin_peak_ma"
echo "rpin_energy_nj = $&rpin_energy_nj"
echo "out_mean_v = $&out_mean_v"

* Overload recovery: time from the burst's end until out stays within 10 mV of its final level
let burst_end = @vburst_end[dc]
if burst_end > 7.6u
  let tfin0 = echo_stop - 1u
  meas tran out_fin avg v(out) from=$&tfin0 to=$&echo_stop
  meas tran vref_fin avg v(vref) from=$&tfin0 to=$&echo_stop
  let settle_sig = v(out)
  set settle_final = "$&out_fin"
  set settle_band = 0.01
  set settle_t0 = "$&burst_end"
  .include benches/meas/settle.ctl
  let recovery_us = settle_us
  let offset_after_mv = (out_fin - vref_fin)*1e3
  echo "recovery_us = $&recovery_us"
  echo "offset_after_mv = $&offset_after_mv"
end

* Waveforms for the datasheet plot
wrdata echo_wave.txt v(pin) v(out) v(vref)

* Log the analysis time for the run-time table
rusage time
.endc
.end
