# bocrx design notes

How the front end's parts are built and checked: the real-number model, the sequencer and its flow,
the drawn blocks and the planted faults. The README gives the results, the datasheet the pins, timing and
characteristics.

## Model

`model/bocrx_model.sv` is a real-number SystemVerilog model of the front end for long records and for a
chip team's own simulations. It has the top's pins (pin is taken as the echo source's voltage behind
the disc's clamped capacitance C0) and a supply-current output, and it states its circuit equations
in one place: C0 and R_pin at the pin, the isolation switch, CI, CF and the rest of inn's capacitance,
a two-pole OTA, one charge packet on each clock edge that the comparator's gate passes in Calibrate
(its size from the supply), the leakage of inn, the OTA's output swing, a seeded input noise shaped
to the noise bench's density, and one supply current a phase. It steps those equations by the
trapezoidal rule every 0.5 ns. It has the macro's oscillator too, as an option: with osc_en high,
clk_osc rises OSC_START_NS after it and runs with period OSC_PERIOD_NS and high time OSC_DUTY of it,
and a high phase always runs to its end, so it stops low. These three are module parameters (20 ns,
0.5 and 20 ns unless set; the oscillator's own rows give 14.7 to 25.4 ns and 46 to 49 % duty over the
corners, and the first full period ending 23 to 41 ns after osc_en); a chip team's bench wires clk_osc to the
sequencer's clk_osc and its clk_macro to the model's clk.

Its 24 parameters are read from a file (`+params=FILE`). The `model` bench of `signoff/bocrx.toml`
(`scripts/model_agreement.py`) writes it at each corner from block runs through the corner's models
and the extracted netlists of the drawn blocks: the OTA's open-loop response in its place (fed by
the bias and precharge blocks, loaded by CI, CF and 5 pF), fitted with two poles where its gain falls
through the noise gain; CI, CF and inn's capacitance from the CI/CF array and the OTA's input; the
isolation switch's resistances; the comparator's packet charge; and, from the whole front end held
in Active on the model's own source, vp, the input offset, the leakage of inn, the supply current of
each phase and the input noise density. It then drives the transistors and the model with the same
5 mV, 4 MHz burst, and prints gain_error_db, the model's own gain_4mhz_db and bw_mhz (from 40 tones
of 2 to 120 MHz) and every parameter. A project row holds the model's own gain at 4 MHz to 18.5 to
21.5 dB. In the CI run of commit 89dd677 the model's gain at 4 MHz was 20.05 to 20.09 dB against the
transistors' 20.04 to 20.08 dB on the same burst (error 0.0088 to 0.0094 dB), and its bandwidth 44 to
62 MHz from the source in series with C0.

`make model-records` runs the model bench at the three corners and then the long records on the
model with the sequencer's RTL (`tb/bocrx_window_tb.sv`): a full echo window with 200 us of Active
and echoes of 5 to 80 mV, 100 successive pulses with their supply charge, and a 400 us record of the
output noise. Its results are in `doc/model_records.md` with the plots `doc/plots/model_window.png` and
`doc/plots/model_noise.png`. In the run recorded there (commit c6133c1's circuit with the divided
packet, the model as it stands since commit c8d6da4, parameters from the model bench at each corner)
echoes up to 60 mV keep their 5 mV gain within 0.01 dB at every corner and the 80 mV echo loses
0.19 dB at ss_1v62_m40C; one measurement of 1 us Bias, 2.5 us Calibrate and 20 us
Active takes 30.3 nC at tt_1v80_27C (3.0 uA at 100 measurements a second); and the record's input
noise is within 3 % of the noise bench's at each corner.


## Sequencer

The sequencer runs on the bench clock or on the on-chip oscillator, as clk_sel selects, and passes
the selected clock on to the macro as clk_macro, so the comparator and the controls share one clock.
clk_sel is static: it may change only while rst_n is low, so the clock mux never cuts a phase short.

| Port | Dir | Meaning |
|---|---|---|
| clk | in | bench clock, 50 MHz |
| clk_osc | in | the oscillator's output |
| clk_sel | in | 0 selects clk, 1 selects clk_osc; static, changed only while rst_n is low |
| osc_en | out | runs the oscillator; low while clk_sel is low |
| clk_macro | out | the selected clock, to the macro's clk |

The sequencer passes start through two flip-flops, because it comes from the meter's controller with
no relation to either clock, and releases rst_n two clock edges after it rises; rst_n itself stops the
front end and the oscillator at once, without a clock. A start that is high at the third rising clock
edge after rst_n rises counts as the request already served: the sequencer stays in Off until start has
been low and rises again.

With clk_sel high, osc_en is rst_n and (start or not idle). idle is a flip-flop, cleared by reset,
that sets in Off once the reset synchroniser has released and start has been seen low, and clears when
a window begins. After rst_n rises the oscillator therefore runs for five edges (two for the reset
synchroniser, two for start's, one to set idle) and stops. start rising enables it directly, because
no flip-flop can see start without a clock, and it then runs until the window has ended and start has
been seen low. The oscillator stops only with its output low, so its last high phase is never cut.

The counts are taken into registers, clamped to their minimum, on every edge in Off, the last time on
the edge that begins Bias. A window keeps the counts it took, and a count written during a window
applies to the next one. Paths from the count pins are therefore static in the flow.

The `seq` bench of `signoff/bocrx.toml` (`tb/run_seq.sh`) runs the self-checking bench
`tb/bocrx_seq_tb.sv` at six clock settings, one Icarus run each, and then the reset test. Each run
drives the sequencer and the model, with the model's parameters from the model bench's block runs at
tt_1v80_27C. Setting 0 runs on the 50 MHz bench clock with an unrelated clock on clk_osc, and settings
1 to 5 on the model's oscillator with the bench clock running on clk:

| Setting | Frequency | Duty | First rising edge after osc_en | Random windows |
|---|---|---|---|---|
| 0 | 50 MHz, bench clock | 50 % | | 300 |
| 1 | 38 MHz | 60 % | 50 ns | 60 |
| 2 | 38 MHz | 40 % | 5 ns | 60 |
| 3 | 70 MHz | 40 % | 50 ns | 60 |
| 4 | 70 MHz | 60 % | 1 ns | 60 |
| 5 | 53 MHz | 50 % | 23 ns | 60 |

Every setting checks each phase and its length, conn opening one cycle before hold rises and the
enables fall, start falling in each phase, counts of 0, 255 and between, one window per request, the
counts changed in each phase of a window, start rising just before and just after the edge that enters
Off and the edge after it, rst_n released with start low and start raised 1 us and 3 us later (a window
must follow), rst_n in each phase with the clock stopped where it can be and running, windows with start
edges at random phases of the clock (fixed seeds), that out is within 40 mV of vref at the end of
Calibrate and amplified about ten times in Active, and that the windows begun equal those requested.
It keeps its own copy of the synchronisers and of idle and checks osc_en against the rule after every
rising edge and every change of start or rst_n, checks that osc_en falls only in Off with start seen
low, and checks that clk_macro follows the selected clock. On the oscillator it also checks the model's
clock: rising edges only while osc_en is high, whole high phases, and the period or the start delay
between rising edges. Each run prints a tally by check and its failures; `tb/run_seq.sh` adds them up
by clock state and prints failures.

The reset test `tb/bocrx_seq_reset_tb.sv` starts ten cases from X, Z and random inputs, with the clock
stopped, unknown or running and with clk_sel changed under reset, each with clk_sel low and high (an
oscillator of 70 MHz and 40 % duty that stops low), and prints the output bits seen unknown after rst_n
(unknown_outputs), clk_macro counting where its selected clock is known. `make seq-bench` runs both with
the parameters kept in `tests/cases/model/params_tt.txt`.

In the whole-circuit benches the sequencer runs in ngspice's d_cosim from `benches/sequencer.spice`,
whose subcircuit has the ports `clk clk_osc clk_sel rst_n start bias_en amp_en conn hold cal phase1
phase0 osc_en clk_macro vdd`. The wrapper `benches/seq_cosim.sv` takes `controls[4:0] = {clk, clk_osc,
clk_sel, rst_n, start}` and `counts[31:0]` and gives `out_vec[8:0] = {clk_macro, osc_en, phase[1:0],
bias_en, amp_en, conn, hold, cal}`. The RTL has no delays, so the subcircuit adds the routed netlist's
at tt with 50 fF on each port:

| Path | Delay | Edge and drive |
|---|---|---|
| clk, clk_osc, clk_sel, rst_n, start into the logic | 10 ps (adc_bridge at vdd/2), then 10 ps (d_cosim) | |
| clk to clk_macro | 0.64 ns rising, 0.76 ns falling, then the port buffer's load | 30 ps edge through 9 kOhm, the drive of sky130_fd_sc_hd__clkdlybuf4s15_1 that the flow puts on the port: 0.99 ns and 1.07 ns into 50 fF |
| clk to the controls and osc_en | 0.98 ns | 1 ns edge through 1 kOhm: 1.55 ns into 50 fF |

The controls thus change about 0.55 ns after clk_macro rises, inside its high phase, as in the routed
netlist (0.31 to 0.80 ns at the fast and slow corners). A short deck, run once on each clock state and
not kept, drove the subcircuit with the 50 MHz bench clock and a 70 MHz, 40 % clock through 50 Ohm and
loaded every output with 50 fF: every control crossed vdd/2 0.56 ns after clk_macro's rising crossing
and at least 5.27 ns before its falling one.


## Planted faults

Each is a patch that signoff applies to a copy of the project; each must turn a passing row into a
failing one.

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/bias_startup_load_on_enable.patch` | the bias generator's start-up load gated by the wrong polarity of its enable, in its schematic and its layout | the bias start-up row, after the block is drawn and extracted again |
| `tests/faults/cicf_cf_four_units.patch` | CF netlisted and drawn with four units (CI/CF = 13) | the model's own gain row (LVS still matches) |
| `tests/faults/cicf_cf_unit_on_top.patch` | one CF unit's bottom plate wired to top in the layout | LVS of the cicf configuration |
| `tests/faults/seq_conn_with_hold.patch` | conn opening together with hold in the sequencer | the sequencer bench |
| `tests/faults/seq_osc_en_without_start.patch` | osc_en without start, so a window asked for while the oscillator is idle gets no clock | the sequencer bench on the oscillator |
| `tests/faults/top_vp_to_inn_shield.patch` | the pad that grounds inn's shield drawn onto vp's strap in the macro's top | LVS of the macro configuration |


## Drawn blocks

Every block is drawn as a Magic script in `layout/` that places the kit's device generators and
wires them; each reads its rectangles, wires, vias and taps from `layout/paint.tcl`, beside it.
`make gds` writes `build/gds/CELL.gds`. Each block has its own configuration of kind analog in
`signoff/`, which checks DRC in KLayout and Magic, LVS against the block's schematic,
extraction, and one row of its own on the extracted netlist at the three corners. The whole-circuit
benches in `signoff/bocrx.toml` simulate every block from its extracted layout. Magic gives every
finger of a multi-finger device its own transistor, so `make extract` merges the parallel fingers
back into one device each (`scripts/merge_fingers.py`); signoff checks that the merged netlist matches
the schematic and keeps Magic's capacitance. On the OTA's own bench the merged and unmerged netlists
give the same phase margin within 0.07 deg. The OTA's and the comparator's own benches take their
bias current from the drawn bias block.

| Block | Size | Matching | Own row |
|---|---|---|---|
| isolation | 62.6 x 28.2 um (1,790 um2) | g5v0d10v5 pass and discharge switches in one thick-oxide area inside a p+ ring to vss and an n-well ring to vdd; R_pin two 5.73 x 34 um legs | on-resistance from pin to top, at most 100 Ohm |
| bias | 82.8 x 18.9 um (1,561 um2) | Mn1, Mn2a-d and the three sinks in one common-centroid row of two-finger pairs between dummies; Mp1 and Mp2 ABBA with end dummies | reference current, 11 to 33 uA |
| precharge | 219.5 x 221.7 um (48,663 um2) | 44 MIM units of 30 x 30 um in a 7 x 7 array over the devices, one metal3 plate on vss; mirror fingers interdigitated with end dummies; filter resistor a 20-finger serpentine; the filter's bypass a PMOS and a low-threshold NMOS side by side; the boost's hold-fall delay a 0.42 x 6 um PMOS on a 10 x 10 um gate capacitor | vp within 5 mV of its final value when hold falls |
| ota | 108.8 x 60.0 um (6,524 um2) | input pair in ABBA units over two rows in a well of its own on tail; the NMOS mirror's two halves as two 14-finger devices side by side between dummies, each on its own 4 x 1.65 um generic-poly degeneration resistor (about 20 Ohm); the bias gate's 1.4 pF bypass to vdd below the Miller capacitor, in a well of its own | phase margin in the CI/CF network, at least 65 deg |
| comparator | 218.5 x 47.2 um (10,316 um2) | preamplifier pair ABBA between dummies, latch drawn as two mirrored halves with equal column heights and track lengths, loads and packet capacitors side by side | packet step, 5.6 to 10.4 mV both ways; every packet of a ramp through the threshold at 70 MHz with 5.7 ns high and low phases |
| osc | 43.6 x 22.1 um (960 um2) | the two equal timing MIM units side by side; the timing resistor as 12 short high-resistance poly segments | frequency 38 to 70 MHz and duty 40 to 60 % at every corner and temperature, first full period within 50 ns, shortest high phase 5.7 ns over stops at every phase, no pulse after a stop, 150 uA at tt, off current 10 nA at 27 C |
| cicf | 215.9 x 147.0 um (31,731 um2) | 9 x 7 common-centroid core (CF a cross on the centre unit) inside a ring of dummy units tied to vss | CI/CF ratio error against 52/5, at most 0.5 %, 10 mismatch samples a corner |

The rows' worst figures are in the README's results, from the CI run it names.

![Isolation layout](plots/layout_isolation.png)

![Bias layout](plots/layout_bias.png)

![Precharge layout](plots/layout_precharge.png)

![OTA layout](plots/layout_ota.png)

![Comparator layout](plots/layout_comparator.png)

![Oscillator layout](plots/layout_osc.png)

![CI/CF array](plots/layout_cicf.png)

The precharge settles vp before Calibrate ends. While hold is high a boost replica of 48 times
the main source drives vp with the main diode's 47 fingers beside it, and a transmission gate
(a PMOS and a low-threshold NMOS) bypasses the 0.5 MOhm gate filter, so the main source's gate
reaches the reference diode's voltage within Bias. The boost and the bypass stay on for 0.16 to
0.41 us after hold falls (hold's fall to the boost's, in the precharge's own bench at the three
corners on the extracted block of commit ca14c44), through a delay of a long PMOS into a 10 x 10 um
gate capacitor and an inverter, so the charge that the OTA's pair puts on vp when amp_en rises, and
the return charge of the first packets, which the comparator parks on vp, are taken back before the
main diode is left alone. The wake bench prints vp's distance from its final value when cal falls
(vp_err_cal_mv); the failure notes give the attempts that led there. A longer delay leaves the main
diode less of Calibrate to remove the replica's own mismatch error, a shorter one more of the first
packets' charge.

The precharge's own row is taken on a capacitance-only extraction, as every block's is. On one RC
extraction of an earlier drawing, whose boost current was twice today's, the same row read 0.24 to
0.34 mV; capacitance-only extraction had once hidden a 31 mV error there (Design failures).

The comparator's load resistors are drawn 0.35 um wide and 38.65 um long (the kit
draws no 0.5 um high-resistance poly). Each packet capacitor is a 2 x 2 um MIM, the kit's smallest,
in series with a 10 x 4 um MIM whose middle node is parked at the driven plate's rest level while
the injector is parked. Against the small MIM alone, that lowers the extracted step by 10 to 12 %
at tt_1v80_27C and ff_1v98_85C and by 4 % at ss_1v62_m40C, where a low-threshold injector switch
now lets the packet settle within ph2. Extraction raises the packet step by about 10 % over the schematic (8.15 against 7.32 mV down
at tt_1v80_27C), because the wiring adds about 1.4 fF between the injector's top plate and each
middle node. Magic also counts the metal4 over metal3 under every
MIM unit as wiring (about 18.5 fF a unit), so the extracted CI and CF both read about 4.7 % high;
their ratio does not move.


## The macro

`layout/bocrx.tcl` reads the seven blocks' GDS, places six of them in one column and joins them with
straight straps on named layers; `make gds` writes `build/gds/bocrx.gds` and `make lef` its abstract
`build/lef/bocrx.lef` (Magic's `lef write -hide`). From the bottom: the isolation block turned
180 degrees in the right corner, with the pin on the right edge and conn and bias_en on the bottom
edge; the oscillator in the left corner, 5 um below the CI/CF array, with osc_en and clk_osc on
metal2 straight down to the bottom edge; the CI/CF array with its inn strap up; the bias block beside
the OTA; the comparator; the precharge on top. vdd and vss form a ring (metal5 up the sides, metal4 across the ends, 3 um wide,
for 2 mA) with straps into every block. inn runs on metal5 from the array to the OTA and the
comparator with a 1.6 um metal5 vss shield beside its trunk, grounded on a dummy plate of the array
and on the comparator's vss strap. Outside the CI/CF array the pin and top nets keep at least 10 um
from inn and vp (inside it, its own top tracks run 2 um from the inn plates, as that block is drawn).
inn, vp and top are labelled in the top cell, so benches reach them by name in the extracted macro.

| | Figure | Budget |
|---|---|---|
| Size | 221.0 x 536.0 um, 0.1185 mm2 | at most 0.12 mm2 |
| Wiring capacitance the top adds on inn | 19 fF (1,326 fF on inn in the flat extraction against 1,307 fF in the blocks' own) | at most 0.3 pF |

| Pin | Layer | Side, place (um) |
|---|---|---|
| pin | metal3, 3 um wide | right, y 35.6 to 38.6 |
| out | metal4 | right, y 199.7 to 200.3 |
| amp_en | metal4 | right, y 193.25 to 193.75 |
| vref | metal4 | right, y 268.35 to 268.85 |
| cal | metal4 | right, y 281.95 to 282.45 |
| hold | metal4 | right, y 284.05 to 284.55 |
| clk | metal4 | right, y 292.35 to 292.85 |
| bias_en | metal2 | bottom, x 169.36 to 169.64 |
| conn | metal2 | bottom, x 170.36 to 170.64 |
| vdd | metal5 | bottom, x 100 to 110 |
| vss | metal5 | left, the full height |

The pins' places are from `build/lef/bocrx.lef` as `make lef` writes it. `signoff/macro.toml` checks
the top: DRC in KLayout and Magic, LVS of the flat macro against `cells/bocrx.spice`, the LEF, the
extraction, and the echo burst gain on the extracted macro at the three corners; the planted fault
`tests/faults/top_vp_to_inn_shield.patch` must fail its LVS. `signoff/bocrx.toml` lists the macro's
layout, so every whole-circuit bench there simulates the extracted macro, its parallel fingers merged
(`make extract`; on the echo row the merged and unmerged netlists agree within 0.01 dB, and the
merged one runs about seven times faster). Magic's hierarchical DRC of the CI/CF array alone reports
overlaps where its inn via4s sit over its MIM subcells; signoff's flat DRC of the array and of the
macro is clean.

![Macro layout](plots/layout_bocrx.png)

The phase margin row breaks the loop at the OTA's output, which the flat macro has no place for, so
it runs on the six blocks extracted apart. `benches/step.sp` cross-checks it on the extracted macro:
in Active it puts a 0.1 V step through 0.2 pF into inn, which steps out by about 9.4 mV down and
back up, reads the overshoot of each step (`benches/meas/overshoot.ctl`) and prints the phase margin
of the second-order loop that gives the same overshoot. The project row phase_margin_step holds that
to at least 60 deg at -40, 27 and 85 C. In the CI run of commit c8045ca it read 68.2 deg at
ff_1v98_85C, -40 C (2.5 % overshoot), against the loop row's 69.9 deg there; an overshoot under
0.05 % of the step, the disc's ring through CI, reads as at least 74.3 deg.

## Sequencer flow

`make flow` (`flow/run.sh`) takes the sequencer through the PDK's stock OpenROAD flow scripts for
sky130hd with the bench clock at 20 ns and the oscillator at 14.286 ns, in `build/flow`, on `NUM_CORES` cores (2 unless the environment sets it)
with `OR_SEED = 7`. It then checks the final design for routing rule and antenna violations in
OpenROAD, times it in OpenSTA with one corner loaded at a time (that corner's Liberty, the final
netlist and SPEF, and `flow/constraint.sdc`), and prints the figures that the `flow` bench of
`signoff/bocrx.toml` holds to the specification. The script fails when the flow fails or when a
report is missing or unreadable.

| Corner | Liberty | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | the low supply, 1.60 V against the 1.62 V minimum, at -40 C, which is slower than 100 C at this supply |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | the high supply at -40 C, where 1.95 V is the highest that the PDK characterises |

The flow repairs both corners (`CORNERS = slow fast`) with a hold margin of 0.1 ns. The SDC derates
every cell and net by 5 % early and late. It has two clocks, clk at 20 ns and clk_osc at 14.286 ns with
a 5.714 ns high phase, the oscillator's top frequency and least duty; they are logically exclusive,
because clk_sel changes only under reset. The controls are timed against clk_macro itself
(`-reference_pin`): each must change after clk_macro rises and settle before it falls, because the
comparator takes cal while clk is low, so a control arrives within 10 ns of the bench clock and 5.7 ns
of the oscillator, into 50 fF. start and rst_n are asynchronous, so each has a bound of a quarter of
the shorter period (3.5 ns) to its synchroniser without clock latency and no hold check; osc_en and
clk_macro's own delay have the same bound. The counts and clk_sel are static, so paths from them are
not timed. A sky130_fd_sc_hd__buf_2 drives every input. The SPEF comes from OpenRCX with the platform's
nominal rules and serves both corners.

`signoff sim signoff/bocrx.toml flow` on the revision that added the oscillator clock gave these
figures in 106 s of wall time on 2 cores (the flow script's own count):

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 1.201 ns | 2.772 ns |
| Worst hold slack | 0.536 ns | 0.178 ns |
| Routing and antenna violations | 0 | |

The worst setup slack at the slow corner is the 3.5 ns bound from the idle flip-flop to osc_en, and at
the fast corner the bound on clk_macro's delay; the worst register path at 70 MHz, from the taken
active count to phase through the count compare, keeps 3.41 ns at the slow corner. The worst hold slack
at both is the removal check of the synchronised reset. The controls change 0.80 ns (slow) and 0.31 ns
(fast) after clk_macro rises and settle 4.08 ns before it falls at 70 MHz. The stock flow puts a
sky130_fd_sc_hd__clkdlybuf4s15_1 on every port, clk_macro's too. The routed block is 103.4 x 103.4 um
with 66 flip-flops and 4,569 um2 of cells (46 % utilisation).

## Make targets and run times

You need the `signoff` command installed on this machine; it is the project's sign-off, and only a
last line of SIGNOFF PASS is signed off. You also need ngspice with its Icarus co-simulation, Icarus
Verilog, Magic, Python 3 and the SKY130 kit under `$PDK_ROOT`. The sequencer flow also needs Yosys,
OpenROAD, OpenSTA, KLayout and the OpenROAD flow scripts under `$FLOW_HOME`. The make targets install the Python
packages they import (pytest, matplotlib, numpy).

| Command | What it does |
|---|---|
| `make test` | builds the sequencer, the layouts and their merged extractions, runs the tests in `tests/`, and runs `signoff run` on each configuration in `signoff/` |
| `make gds` | draws each script in `layout/` into `build/gds/` with Magic |
| `make flow` | places and routes the sequencer in `build/flow/` and prints its violations and slacks |
| `make extract` | extracts each drawn block and the flat macro, and merges their parallel fingers into `build/merged/` |
| `make plots` | draws each layout into `doc/plots/layout_NAME.png` (needs the klayout module in `$PYTHON_EXE`) |
| `make seq-bench` | runs the sequencer's self-checking bench around the model and its reset test, and prints failures and unknown_outputs |
| `make demo` | runs the echo bench at tt_1v80_27C and draws `build/demo/echo_tt_1v80_27C.png` |
| `make echo-plot` | runs the demo and copies its plot to `doc/plots/echo_tt_1v80_27C.png` |
| `make lef` | writes the macro's abstract `build/lef/bocrx.lef` with Magic |
| `make overload` | runs the echo bench at ss_1v62_m40C with 8-cycle bursts of 0.1 to 1 V and writes `doc/overload.md` (outside CI) |
| `make datasheet-plots` | runs the ac, noise and supply rejection benches at the three corners and the wake bench at tt_1v80_27C, and draws the datasheet's `gain_corners.png`, `noise_density.png`, `psrr_corners.png` and `wake_tt.png` in `doc/plots/` |
| `make datasheet-values RUN="..."` | writes `doc/characteristics.rst` from the sign-off run in `build/signoff/bocrx/spec`, naming the run |
| `make model-records` | runs the model bench at the three corners and the long records on the model, and writes `doc/model_records.md` and its plots (outside CI) |
| `make crossings` | runs the blocks' benches at the crossings and writes `doc/crossings.md` (outside CI) |
| `make linear-range` | runs the echo bench at ss_1v62_m40C with bursts up to 80 mV and writes `doc/linear_range.md` (outside CI) |

The datasheet's four plots and the echo plot were made by `make datasheet-plots SIM_FLAGS="-j 3"`
and `make echo-plot` on the extracted macro of the circuit of commit ca14c44 on 2026-12-23. Each corner's curves
are taken at that corner's own temperature, and the wake run has no mismatch samples.

`.ci/run` installs what it uses, runs `make test`, prints `signoff/pending` and its own wall time.
`signoff/pending` lists every row, cell and fault that is not met or not built yet.

On a clean clone of commit ca14c44 with an empty HOME on 8 cores (2026-12-23), `.ci/run` took 886 s
of wall time: 166 tests passed, and all nine configurations ended SIGNOFF PASS (bocrx's spec in
484 s and its four faults in 157 s, as signoff's log gives). The whole-circuit runs on the
extracted macro logged these analysis times (ngspice's `rusage time`, several runs at a time):

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| wake (3 nominal, 30 mismatch samples, 6 at the ends of the vref range) | 39 | 26.6 to 33.7 | 1,138 |
| wake on the oscillator (3 nominal, 15 mismatch samples; 0.2 ns largest step) | 18 | 65.1 to 95.6 | 1,382 |
| echo | 3 | 46.3 to 48.1 | 141 |
| echo, the macro's own configuration | 3 | 41.7 to 42.7 | 126 |
| rewake | 3 | 31.7 to 34.1 | 99 |
| drift (104.5 us; 85 C on ss and ff, -40 C on tt and ss) | 4 | 32.0 to 33.6 | 132 |
| step (750 ns, three corners at -40, 27 and 85 C) | 9 | 4.2 to 12.6 | 57 |

In the CI run of commit 764237b a wake run took 65 to 89 s and the wake runs 2,921 s in all, and
`.ci/run` 1,030 s of wall time. ngspice lowers trtol from 7 to 1 whenever an XSPICE device is in the
circuit, here the co-simulated sequencer; the whole-circuit configurations set it back with `set
xtrtol=7` and `.option klu` in `benches/window.spice`, which about halves their time points. On one wake
run at ss_1v62_m40C, vp's distance from its final value when cal fell read 0.11 mV this way, 0.12 mV
at reltol 1e-4 and 0.30 mV with trtol at 1 (Design failures).

Each transient has a maximum step, and the bench clock stops low 0.1 us after Calibrate ends, because
nothing in the front end is clocked in Active and Active holds while start is high. When these changes
and reltol 1e-3 in place of 1e-4 were made, the wake, echo and rewake benches at tt were run both ways
on the circuit of that time: the rows' figures moved by at most 0.13 mV, 0.04 us and 0 dB, and each
run took 2.3 to 2.6 times less CPU time.
