Clock measurement asked for more cycles than the run holds

Vclk clk 0 pulse(0 1.8 10n 0.2n 0.2n 7.8n 20n)
Rclk clk 0 1k

.control
tran 0.05n 150n 0 0.1n
let clock_sig = v(clk)
set clock_th = 0.9
set clock_from = 0
set clock_cycles = 10
.include ../../benches/meas/clock.ctl
echo "freq_mhz = $&clock_freq_mhz"
echo "duty_pct = $&clock_duty_pct"
.endc
.end
