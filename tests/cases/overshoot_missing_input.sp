Overshoot with no signal given

* The step of zeta 0.6, but os_sig is never set
Vsrc src 0 pwl(0 0 1u 0 1.0001u 1)
R1 src a 37.947
L1 a out 1u
C1 out 0 1n

.control
tran 1n 4u 0 1n
set os_edges = ( 1e-6 )
set os_pre = 0.5e-6
set os_settle = 2e-6
set os_fin = 0.5e-6
set os_least = 1e-3
set os_floor = 0
.include ../../benches/meas/overshoot.ctl
.endc
.end
