* Whole front end with its sequencer, for transient benches
* The deck sets tstart and clock_osc (0: the bench's clock, 1: the macro's own oscillator) and drives
* src with its own Vs. The sequencer drives the macro's clk from the clock that clock_osc selects.

* Solve with KLU, about a fifth faster than the default sparse solver on the flat macro
.option klu

* Supply and reference
Vdd vdd 0 {vdd}
* vref at vref_frac of vdd, half unless a run sets it
.param vref_frac=0.5
Vref vref_src 0 {vdd*vref_frac}
Rref vref_src vref 1k
Cref vref 0 100p

* Bench clock, 50 MHz through 50 Ohm
* The clock stops low 0.1 us after Calibrate ends (start passes two synchroniser flops first). Active holds while start is high (active_cycles is 0)
* and nothing in the front end is clocked in Active, so the rest of the run takes long steps.
.param clk_pulses={ceil((tstart + 3.66u - 10n)/20n)}
* With the oscillator selected the bench's clock stays low.
Vclk clk_src 0 pulse(0 {vdd*(1 - clock_osc)} 10n 0.5n 0.5n 9.5n 20n {clk_pulses})
Rclk clk_src clk_ext 50

* Clock select, static, through 1 kOhm like the other controls
Vsel sel_src 0 {vdd*clock_osc}
Rsel sel_src clk_sel 1k

* Reset release and window request through 1 kOhm
Vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
Rrst rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 {tstart} 0 {tstart + 1n} {vdd})
Rstart start_src start 1k

* Transducer
Xdisc src pin disc

* Front end with its 5 pF load, and the sequencer, which takes the oscillator's clk_osc and drives osc_en
* and the macro's clk
Xdut pin out vref clk bias_en amp_en conn hold cal osc_en clk_osc vdd 0 bocrx
Cload out 0 5p
Xseq clk_ext clk_osc clk_sel rst_n start bias_en amp_en conn hold cal phase1 phase0 osc_en clk vdd sequencer
