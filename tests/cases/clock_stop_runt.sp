Stop measurement with a runt after the stop

* Enable falls at 290.1 ns while the clock is low; a 0.6 V bump follows at 300 ns, under the
* 0.9 V threshold but over the 0.18 V that a stopped clock must stay under
Vclk clk mid pwl(0 0 20n 0 20.2n 1.8 28n 1.8 28.2n 0 215n 0 215.2n 1.8 223n 1.8 223.2n 0
+ 420n 0 420.2n 1.8 428n 1.8 428.2n 0)
Vrunt mid 0 pwl(0 0 300n 0 302n 0.6 304n 0)
Rclk clk 0 1k
Ven en 0 pwl(0 0 10n 0 10.2n 1.8 100n 1.8 100.2n 0 200n 0 200.2n 1.8 290n 1.8 290.2n 0
+ 400n 0 400.2n 1.8 500n 1.8 500.2n 0)
Ren en 0 1k

.control
tran 0.05n 600n 0 0.1n
let stop_clock = v(clk)
let stop_en = v(en)
set stop_th = 0.9
set stop_low = 0.18
set stop_guard = 1e-9
set stop_count = 3
set stop_edges = 100
.include ../../benches/meas/clock_stop.ctl
echo "min_high_ns = $&stop_min_high_ns"
echo "stop_faults = $&stop_faults"
.endc
.end
