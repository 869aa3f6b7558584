Stop measurement with a 10 ns pulse before a 6 ns one

* Enable falls at 100.1 ns in a high phase that ends at 106.1 ns, at 290.1 and 500.1 ns while low
Vclk clk 0 pwl(
+ 0 0 20n 0 20.2n 1.8 28n 1.8 28.2n 0 40n 0 40.2n 1.8 50n 1.8 50.2n 0 60n 0 60.2n 1.8
+ 68n 1.8 68.2n 0 80n 0 80.2n 1.8 88n 1.8 88.2n 0 98n 0 98.2n 1.8 106n 1.8 106.2n 0 215n 0
+ 215.2n 1.8 223n 1.8 223.2n 0 235n 0 235.2n 1.8 243n 1.8 243.2n 0 255n 0 255.2n 1.8
+ 263n 1.8 263.2n 0 275n 0 275.2n 1.8 283n 1.8 283.2n 0 420n 0 420.2n 1.8 426n 1.8 426.2n 0
+ 440n 0 440.2n 1.8 448n 1.8 448.2n 0 460n 0 460.2n 1.8 468n 1.8 468.2n 0 480n 0 480.2n 1.8
+ 488n 1.8 488.2n 0)
Rclk clk 0 1k
Ven en 0 pwl(
+ 0 0 10n 0 10.2n 1.8 100n 1.8 100.2n 0 200n 0 200.2n 1.8 290n 1.8 290.2n 0 400n 0
+ 400.2n 1.8 500n 1.8 500.2n 0)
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
