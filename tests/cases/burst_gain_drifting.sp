Burst gain on an output that ramps through the window

* 50 mV out of 5 mV in is 20 dB, on an output rising 2 mV/us, so peak to peak reads high
Vin in 0 sin(0 5m 4meg 1u)
Bout out 0 v = 0.9 + 2e3*time + (time > 1u ? 0.05*sin(2*pi*4e6*(time - 1u)) : 0)
Rin in 0 1k
Rout out 0 1k

.control
tran 1n 4u 0 2n
let burst_out = v(out)
let burst_in = v(in)
set burst_from = 2e-6
set burst_to = 4e-6
set burst_freq = 4e6
.include ../../benches/meas/burst_gain.ctl
echo "gain_db = $&gain_db"
echo "gain_pp_db = $&gain_pp_db"
.endc
.end
