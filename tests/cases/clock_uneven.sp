Clock measurement on a 50 MHz clock whose high phases alternate between 6 and 10 ns

* Rising edges cross 0.9 V at 10.1 ns + k 20 ns; high 6 ns, then 10 ns, and so on
Vshort clk mid pulse(0 1.8 10n 0.2n 0.2n 5.8n 40n)
Vlong mid 0 pulse(0 1.8 30n 0.2n 0.2n 9.8n 40n)
Rclk clk 0 1k

.control
tran 0.05n 400n 0 0.1n
let clock_sig = v(clk)
set clock_th = 0.9
set clock_from = 0
set clock_cycles = 10
.include ../../benches/meas/clock.ctl
echo "freq_mhz = $&clock_freq_mhz"
echo "duty_pct = $&clock_duty_pct"
.endc
.end
