Start-up measurement on a clock that gives one pulse and stops

* A single pulse after the first enable, so its first full period never ends
Vclk clk 0 pwl(
+ 0 0 115n 0 115.2n 1.8 123n 1.8 123.2n 0)
Rclk clk 0 1k
Ven en 0 pwl(
+ 0 0 100n 0 100.2n 1.8 250n 1.8 250.2n 0 400n 0 400.2n 1.8 550n 1.8 550.2n 0)
Ren en 0 1k

.control
tran 0.05n 600n 0 0.1n
let start_clock = v(clk)
let start_en = v(en)
set start_th = 0.9
set start_enables = 2
.include ../../benches/meas/clock_start.ctl
echo "start_ns = $&start_ns"
.endc
.end
