bocrx window soon after a transmit pulse

.include cells/bocrx.spice
.include benches/disc.spice
.include benches/sequencer.spice

* Window requested 1 us after the transmitter lets go of a disc that still rings
.param tstart=1.7u
* The bench's own 50 MHz clock
.param clock_osc=0
.include benches/window.spice

* Transmitter, released 0.27 us after its pulse
.param trelease=0.7u
.include benches/transmitter.spice

* Transducer otherwise at rest
Vs src 0 0

.control
save v(vdd) v(out) v(vref) v(pin) v(start) v(conn) v(cal)
tran 0.5n 8.2u 0 5n
let tend = 8.2u
let twin = tend - 1u

* Pin when the window starts and when the pin is connected
meas tran vsupply max v(vdd)
let vhalf = vsupply/2
meas tran tstart_meas when v(start)=vhalf rise=1
meas tran tconn when v(conn)=vhalf rise=1
meas tran pin_start find v(pin) at=tstart_meas
meas tran pin_conn find v(pin) at=tconn

* Offset over the last 1 us of Active
meas tran out_final avg v(out) from=$&twin to=$&tend
meas tran vref_final avg v(vref) from=$&twin to=$&tend

let offset_mv = abs(out_final - vref_final)*1e3
let pin_start_mv = pin_start*1e3
let pin_conn_mv = pin_conn*1e3
echo "offset_mv = $&offset_mv"
echo "pin_start_mv = $&pin_start_mv"
echo "pin_conn_mv = $&pin_conn_mv"

* Log the analysis time for the run-time table
rusage time
.endc
.end
