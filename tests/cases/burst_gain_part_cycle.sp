Burst gain over a window that is not a whole number of cycles

* 8.5 cycles of 4 MHz: no gain must come out
Vin in 0 sin(0 5m 4meg 1u)
Bout out 0 v = 0.9 + (time > 1u ? 0.05*sin(2*pi*4e6*(time - 1u)) : 0)
Rin in 0 1k
Rout out 0 1k

.control
tran 1n 4.2u 0 2n
let burst_out = v(out)
let burst_in = v(in)
set burst_from = 2e-6
set burst_to = 4.125e-6
set burst_freq = 4e6
.include ../../benches/meas/burst_gain.ctl
echo "gain_db = $&gain_db"
.endc
.end
