Burst gain on two sines of known amplitude ratio

* 50 mV out of 5 mV in is 20 dB; the output rides on 0.9 V
Vin in 0 sin(0 5m 4meg 1u)
Bout out 0 v = 0.9 + (time > 1u ? 0.05*sin(2*pi*4e6*(time - 1u)) : 0)
Rin in 0 1k
Rout out 0 1k

.control
tran 1n 4u
let burst_out = v(out)
let burst_in = v(in)
set burst_from = 2e-6
set burst_to = 4e-6
set burst_freq = 4e6
.include ../../benches/meas/burst_gain.ctl
echo "gain_db = $&gain_db"
.endc
.end
