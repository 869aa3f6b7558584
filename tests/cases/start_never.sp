Start-up measurement on a current that never comes up

* Stays at 2 nA, so it settles at once on its own final value
Isig 0 sig pwl(0 0 1u 0 1.1u 2n 3u 2n)
Rsig sig 0 1

.control
tran 5n 3u
let settle_sig = v(sig)
set settle_final = 2e-9
set settle_band = 2e-10
set settle_t0 = 1e-6
.include ../../benches/meas/settle.ctl
set start_final = 2e-9
set start_least = 10e-6
set start_t0 = 1e-6
set start_tend = 3e-6
.include ../../benches/meas/start.ctl
echo "start_us = $&start_us"
.endc
.end
