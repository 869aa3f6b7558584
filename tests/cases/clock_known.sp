Clock measurement on a 50 MHz clock, 8 ns high in every 20 ns

* Edges of 0.2 ns cross 0.9 V at 10.1 ns + k 20 ns (rising) and 18.1 ns + k 20 ns (falling)
Vclk clk 0 pulse(0 1.8 10n 0.2n 0.2n 7.8n 20n)
Rclk clk 0 1k

.control
tran 0.05n 400n 0 0.1n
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
