Overshoot of a second-order step with zeta 0.6 and twice the natural frequency

* Series R, L and C with a known damping ratio; wn = 1/sqrt(LC), zeta = (R/2) sqrt(C/L)
Vsrc src 0 pwl(0 0 1u 0 1.0001u 1)
R1 src a 18.974
L1 a out 0.25u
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
