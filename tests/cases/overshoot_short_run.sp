Overshoot with a final window beyond the run

* The step of zeta 0.6, run to 2.5 us against a final window of 3 to 3.5 us
Vsrc src 0 pwl(0 0 1u 0 1.0001u 1)
R1 src a 37.947
L1 a out 1u
C1 out 0 1n

.control
tran 1n 2.5u 0 1n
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
