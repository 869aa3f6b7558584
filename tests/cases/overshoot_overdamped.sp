Overshoot of a step with none

* First-order RC of 100 ns: no overshoot, 10-90 rise 100 ns x ln 9
Vsrc src 0 pwl(0 0 1u 0 1.0001u 1)
R1 src out 100
C1 out 0 1n

.control
tran 1n 4u 0 1n
let os_sig = v(out)
set os_edges = ( 1e-6 )
set os_pre = 0.5e-6
set os_settle = 2e-6
set os_fin = 0.5e-6
set os_least = 1e-3
set os_floor = 0
.include ../../benches/meas/overshoot.ctl
.endc
.end
