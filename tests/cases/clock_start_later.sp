Start-up measurement on two enables, the second slower

* Enables cross 0.9 V at 100.1 and 400.1 ns; second rising edges at 135.1 and 445.1 ns, so 35 and 45 ns
Vclk clk 0 pwl(
+ 0 0 115n 0 115.2n 1.8 123n 1.8 123.2n 0 135n 0 135.2n 1.8 143n 1.8 143.2n 0 155n 0
+ 155.2n 1.8 163n 1.8 163.2n 0 175n 0 175.2n 1.8 183n 1.8 183.2n 0 195n 0 195.2n 1.8
+ 203n 1.8 203.2n 0 215n 0 215.2n 1.8 223n 1.8 223.2n 0 235n 0 235.2n 1.8 243n 1.8 243.2n 0
+ 425n 0 425.2n 1.8 433n 1.8 433.2n 0 445n 0 445.2n 1.8 453n 1.8 453.2n 0 465n 0 465.2n 1.8
+ 473n 1.8 473.2n 0 485n 0 485.2n 1.8 493n 1.8 493.2n 0 505n 0 505.2n 1.8 513n 1.8 513.2n 0
+ 525n 0 525.2n 1.8 533n 1.8 533.2n 0 545n 0 545.2n 1.8 553n 1.8 553.2n 0)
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
