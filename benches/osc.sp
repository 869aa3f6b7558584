bocrx on-chip oscillator bench

* Supply, ramped so that the latch powers up stopped as it does on the chip
Vdd vdd 0 pwl(0 0 10n {vdd})

* Enable from the sequencer through 1 kOhm with 1 ns edges
* e1 to e5 start the enable edges and s1 to s5 the falling ones; the control block places them.
.param e1=100n s1=1u e2=1.1u s2=1.2u e3=1.3u s3=1.4u e4=1.5u s4=1.6u e5=1.7u s5=1.8u
Ven en_src 0 pwl(0 0 {e1} 0 {e1+1n} {vdd} {s1} {vdd} {s1+1n} 0
+ {e2} 0 {e2+1n} {vdd} {s2} {vdd} {s2+1n} 0 {e3} 0 {e3+1n} {vdd} {s3} {vdd} {s3+1n} 0
+ {e4} 0 {e4+1n} {vdd} {s4} {vdd} {s4+1n} 0 {e5} 0 {e5+1n} {vdd} {s5} {vdd} {s5+1n} 0)
Ren en_src osc_en 1k

Xdut osc_en clk_osc vdd 0 osc

* Route to the sequencer's clock mux and its input
Cload clk_osc 0 50f

.control
save v(vdd) v(clk_osc) v(osc_en) i(vdd)

* Find the edges of the first cycles after an enable
tran 0.1n 300n 0 0.2n
meas tran vsup find v(vdd) at=50n
let th = vsup/2
meas tran ten when v(osc_en)=$&th rise=1
meas tran r3 when v(clk_osc)=$&th rise=3 from=$&ten
meas tran f3 when v(clk_osc)=$&th fall=1 from=$&r3
meas tran r4 when v(clk_osc)=$&th rise=1 from=$&f3

* Place the stops, each on the third cycle of its own enable, 150 ns after the last stop
* Each enable starts from the same settled state, so its edges repeat those found above, and the
* source's edges reach osc_en with the same lag. Stops: after 420 ns of running, just after a
* rising edge, mid high, just before a falling edge and mid low.
let t_s1 = 520e-9
let t_e2 = t_s1 + 150e-9
let t_s2 = t_e2 + (r3 + 0.5e-9 - ten)
let t_e3 = t_s2 + 150e-9
let t_s3 = t_e3 + ((r3 + f3)/2 - ten)
let t_e4 = t_s3 + 150e-9
let t_s4 = t_e4 + (f3 - 0.5e-9 - ten)
let t_e5 = t_s4 + 150e-9
let t_s5 = t_e5 + ((f3 + r4)/2 - ten)
let t_end = t_s5 + 300e-9
alterparam s1 = $&t_s1
alterparam e2 = $&t_e2
alterparam s2 = $&t_s2
alterparam e3 = $&t_e3
alterparam s3 = $&t_s3
alterparam e4 = $&t_e4
alterparam s4 = $&t_s4
alterparam e5 = $&t_e5
alterparam s5 = $&t_s5
reset

* Run the enables and stops
tran 0.1n $&t_end 0 0.2n
meas tran vsup find v(vdd) at=50n
let th = vsup/2

* Frequency and duty over ten cycles of the first enable, from its third rising edge
let clock_sig = v(clk_osc)
set clock_th = "$&th"
meas tran ten when v(osc_en)=$&th rise=1
meas tran c3 when v(clk_osc)=$&th rise=2 from=$&ten
set clock_from = "$&c3"
set clock_cycles = 10
.include benches/meas/clock.ctl
echo "freq_mhz = $&clock_freq_mhz"
echo "duty_pct = $&clock_duty_pct"

* Supply current over the same whole cycles, and with the clock stopped
meas tran irun avg i(vdd) from=$&clock_first to=$&clock_end
let t_last = time[length(time) - 1]
let ioff_from = t_last - 100e-9
meas tran ioff avg i(vdd) from=$&ioff_from to=$&t_last
let irun_ua = -1e6*irun
let ioff_na = -1e9*ioff
echo "irun_ua = $&irun_ua"
echo "ioff_na = $&ioff_na"

* First full period after each enable, the worst of five
let start_clock = v(clk_osc)
let start_en = v(osc_en)
set start_th = "$&th"
set start_enables = 5
.include benches/meas/clock_start.ctl
echo "start_ns = $&start_ns"

* Stops: shortest high phase over the run, and stops with a late pulse or a clock left high
let stop_clock = v(clk_osc)
let stop_en = v(osc_en)
let stop_lo = 0.1*vsup
set stop_th = "$&th"
set stop_low = "$&stop_lo"
set stop_guard = 1e-9
set stop_count = 5
set stop_edges = 200
.include benches/meas/clock_stop.ctl
echo "min_high_ns = $&stop_min_high_ns"
echo "stop_faults = $&stop_faults"

* Report where each stop fell
let stop_k = 1
repeat 5
  meas tran ph_te when v(osc_en)=$&th fall=$&stop_k
  meas tran ph_tr when v(clk_osc)=$&th rise=last to=$&ph_te
  let ph_after = 1e9*(ph_te - ph_tr)
  echo "stop $&stop_k: osc_en fell $&ph_after ns after a rising edge of clk_osc"
  let stop_k = stop_k + 1
end

.endc

.end
