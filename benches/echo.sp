bocrx transmit and echo bench

.include cells/bocrx.spice
.include benches/disc.spice
.include benches/sequencer.spice

.param tstart=3u
.include benches/window.spice

* Transmitter, released at 2.0 us with the pin at 0 V
.param trelease=2.0u
.include benches/transmitter.spice

* Echo: a 4 MHz burst in series with the disc from 7.5 us, 5 mV unless the run sets burst_amp
.param burst_amp=5m
Vs src 0 sin(0 {burst_amp} 4meg 7.5u)

.control
save v(vdd) v(out) v(vref) v(pin) v(src) v(xdut.top) v(start) v(cal)
tran 0.5n 11u 0 2n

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

* Gain over the middle cycles of the burst
let burst_out = v(out)
let burst_in = v(src)
set burst_from = 8.5e-6
set burst_to = 10.5e-6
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
echo "pin_peak_v = $&pin_peak_v"
echo "core_peak_v = $&core_peak_v"
echo "pin_start_mv = $&pin_start_mv"
echo "rpin_peak_ma = $&rpin_peak_ma"
echo "rpin_energy_nj = $&rpin_energy_nj"
echo "out_mean_v = $&out_mean_v"

* Waveforms for the datasheet plot
wrdata echo_wave.txt v(pin) v(out) v(vref)

* Log the analysis time for the run-time table
rusage time
.endc
.end
