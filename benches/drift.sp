bocrx drift bench, 100 us of Active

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
save v(vdd) v(out) v(vref) v(cal) v(pin)
tran 5n 104.5u 0 20n

* Start of the window
meas tran vsupply max v(vdd)
let vhalf = vsupply/2
meas tran tcalf when v(cal)=vhalf fall=1

* Means over the first and the last 1 us of 100 us of Active
let t1a = tcalf
let t1b = tcalf + 1u
let t2a = tcalf + 99u
let t2b = tcalf + 100u
meas tran out_first avg v(out) from=$&t1a to=$&t1b
meas tran out_last avg v(out) from=$&t2a to=$&t2b
meas tran pin_last avg v(pin) from=$&t2a to=$&t2b

let drift_mv = abs(out_last - out_first)*1e3
let pin_end_mv = pin_last*1e3
echo "drift_mv = $&drift_mv"
echo "pin_end_mv = $&pin_end_mv"

* Log the analysis time for the run-time table
rusage time
.endc
.end
