Burst gain with the output amplitude halved

* 25 mV out of 5 mV in is 13.98 dB
Vin in 0 sin(0 5m 4meg 1u)
Bout out 0 v = 0.9 + (time > 1u ? 0.025*sin(2*pi*4e6*(time - 1u)) : 0)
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
.endc
.end
