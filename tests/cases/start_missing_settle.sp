Start-up measurement with no settling time

Isig 0 sig pwl(0 0 1u 0 1.4u 20u 3u 20u)
Rsig sig 0 1

.control
tran 5n 3u
set start_final = 20e-6
set start_least = 10e-6
set start_t0 = 1e-6
set start_tend = 3e-6
.include ../../benches/meas/start.ctl
echo "start_us = $&start_us"
.endc
.end
