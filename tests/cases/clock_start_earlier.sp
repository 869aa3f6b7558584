Start-up measurement on two enables, the first slower

* Enables cross 0.9 V at 100.1 and 400.1 ns; second rising edges at 145.1 and 435.1 ns, so 45 and 35 ns
Vclk clk 0 pwl(
+ 0 0 125n 0 125.2n 1.8 133n 1.8 133.2n 0 145n 0 145.2n 1.8 153n 1.8 153.2n 0 165n 0
+ 165.2n 1.8 173n 1.8 173.2n 0 185n 0 185.2n 1.8 193n 1.8 193.2n 0 205n 0 205.2n 1.8
+ 213n 1.8 213.2n 0 225n 0 225.2n 1.8 233n 1.8 233.2n 0 245n 0 245.2n 1.8 253n 1.8 253.2n 0
+ 415n 0 415.2n 1.8 423n 1.8 423.2n 0 435n 0 435.2n 1.8 443n 1.8 443.2n 0 455n 0 455.2n 1.8
+ 463n 1.8 463.2n 0 475n 0 475.2n 1.8 483n 1.8 483.2n 0 495n 0 495.2n 1.8 503n 1.8 503.2n 0
+ 515n 0 515.2n 1.8 523n 1.8 523.2n 0 535n 0 535.2n 1.8 543n 1.8 543.2n 0)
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
