Clock measurement that starts inside a high phase, on a 25 MHz clock 24 ns high in every 40 ns

* Rising edges cross 0.9 V at 5.1 ns + k 40 ns; clock_from falls inside the high phase from 45.1 ns
Vclk clk 0 pulse(0 1.8 5n 0.2n 0.2n 23.8n 40n)
Rclk clk 0 1k

.control
tran 0.05n 600n 0 0.1n
let clock_sig = v(clk)
set clock_th = 0.9
set clock_from = 50e-9
set clock_cycles = 10
.include ../../benches/meas/clock.ctl
echo "freq_mhz = $&clock_freq_mhz"
echo "duty_pct = $&clock_duty_pct"
let first_ns = 1e9*clock_first
echo "first_ns = $&first_ns"
.endc
.end
