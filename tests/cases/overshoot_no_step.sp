Overshoot of a signal that never steps

* The source stays at 0.5 V
Vsrc src 0 dc 0.5
R1 src a 37.947
L1 a out 1u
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
