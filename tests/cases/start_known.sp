Start-up measurement on a current that comes up at a known time

* 20 uA reached at 1.4 us, entering its 10 % band (18 uA) at 1.36 us, enable at 1 us
Isig 0 sig pwl(0 0 1u 0 1.4u 20u 3u 20u)
Rsig sig 0 1

.control
tran 5n 3u
let settle_sig = v(sig)
set settle_final = 20e-6
set settle_band = 2e-6
set settle_t0 = 1e-6
.include ../../benches/meas/settle.ctl
set start_final = 20e-6
set start_least = 10e-6
set start_t0 = 1e-6
set start_tend = 3e-6
.include ../../benches/meas/start.ctl
echo "start_us = $&start_us"
.endc
.end
