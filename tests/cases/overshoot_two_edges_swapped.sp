Overshoot of two steps, the first with the more

* Two series R, L and C of 1 uH and 1 nF (wn = 31.6 Mrad/s), zeta = (R/2) sqrt(C/L)
* The first steps up at 1 us, the second down at 4 us; their sum rises and comes back.
Vup up 0 pwl(0 0 1u 0 1.0001u 1)
Rup up a 18.974
Lup a outa 1u
Cup outa 0 1n
Vdown down 0 pwl(0 0 4u 0 4.0001u -1)
Rdown down b 37.947
Ldown b outb 1u
Cdown outb 0 1n

.control
tran 1n 7u 0 1n
let os_sig = v(outa) + v(outb)
set os_edges = ( 1e-6 4e-6 )
set os_pre = 0.5e-6
set os_settle = 2e-6
set os_fin = 0.5e-6
set os_least = 1e-3
set os_floor = 0
.include ../../benches/meas/overshoot.ctl
.endc
.end
