# bocrx

bocrx is a receive front end for a single-element piezo transducer in battery-powered ultrasonic flow
and density meters, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). A capacitively coupled
amplifier with an inverting gain of CI/CF = 52/5 wakes for each echo window, cancels its own offset
in its first microseconds by comparator feedback and charge packets, and keeps its input noise under
30 uV rms.

```
                                              CF 2.0 pF
                                      +-------||-------+
  disc      pin   +-----------+  top   CI     |  inn     |
  Vs + Z ----+----| isolation |---||---------+---|- \    |
             |    +-----------+ 20.8 pF          |  OTA >-+---- out (5 pF load)
     R_pin, discharge    conn, bias_en  vp --+--|+ /    |
             |                               |    amp_en |
            vss                     +-----------+         |
                                    | precharge |    +----+-----------+
  bias_en --> [ bias ] --> ibias    +-----------+    |   comparator:   |<-- vref
                                                     | packets, preset |<-- clk
  clk, start, counts --> [ sequencer ]               +--------+--------+
           bias_en amp_en conn hold cal                       inn, vp
```

When start rises, the sequencer steps from Off through Bias (50 cycles of the 50 MHz clock) and
Calibrate (125 cycles) into Active. In Bias the bias and precharge come up with the OTA off, inn is
held at vp and out at vref, and the pin is disconnected and held at vss, so any charge that the
transmitter left on the disc is gone. In Calibrate the pin is connected and, on every clock edge,
the comparator moves one packet of about 16 fC onto inn, which steps out by about 8 mV towards
vref. In Active the amplifier runs open of any clock.

## Results

Every row of the specification is met at every corner, temperature and mismatch sample, the four
configurations end SIGNOFF PASS, and `signoff/pending` is empty. The Extracted column is the
`signoff run signoff/bocrx.toml` of the CI run below (`.ci/run` on a clean clone of commit 89dd677,
2026-12-22), with the OTA, the comparator and the CI/CF array simulated from their extracted layouts
and the other blocks from their schematics. The Schematic column is `signoff sim signoff/bocrx.toml
BENCH --schematic` of the older commit 46270ba, with every block from its schematic and estimated
wire loads; that revision had neither the start synchroniser (its windows begin 40 ns earlier) nor
the divided packet, so it is kept only for comparison. Worst means the worst over the three corners
and, where the row asks, the temperatures -40, 27 and 85 C or the ten fixed-seed mismatch samples per
corner. Noise is an estimate from .noise, with the input switch's term replaced by 4kT times its
on-resistance. The datasheet, `doc/datasheet.rst`, gives the least, typical and greatest of the same
run.

| Row | Limit | Extracted | Where (extracted) | Margin | Schematic (46270ba) |
|---|---|---|---|---|---|
| Echo burst gain, typical | 18.5 to 21.5 dB | 20.07 dB | tt_1v80_27C | 1.43 dB | 20.07 dB |
| Echo burst gain, every corner | 18.5 to 21.5 dB | 20.00 to 20.08 dB | ss_1v62_m40C (high) | 1.42 dB | 20.00 to 20.08 dB |
| Gain at 4 MHz | 18.5 to 21.5 dB | 20.00 to 20.08 dB | tt_1v80_27C, -40 C (high) | 1.42 dB | 20.00 to 20.08 dB |
| -3 dB bandwidth | at least 8 MHz (stretch 10) | 41.8 MHz | ss_1v62_m40C, 85 C | 33.8 MHz | 43.9 MHz |
| Input noise, 0.5 to 10 MHz | at most 30 uV (stretch 22) | 19.9 uV | ss_1v62_m40C, 85 C | 10.1 uV (2.1 to stretch) | 19.8 uV |
| Phase margin | at least 60 deg | 68.9 deg | ff_1v98_85C, -40 C | 8.9 deg | 69.2 deg |
| Bias start-up | at most 1.0 us | 0.035 us | ss_1v62_m40C, -40 C | 0.96 us | 0.036 us |
| Enable to settled output | at most 5 us | 3.56 us | tt_1v80_27C | 1.44 us | 3.51 us |
| Residual offset, mismatch | at most 40 mV | 11.5 mV | tt_1v80_27C, sample 1 | 28.5 mV | 10.3 mV |
| Drift over 100 us at 85 C | at most 25 mV | 2.05 mV | ff_1v98_85C | 23.0 mV | 1.43 mV |
| Active supply current | at most 3.0 mA | 1.32 mA | tt_1v80_27C | 1.68 mA | 1.32 mA |
| Model against transistors, gain at 4 MHz | at most 0.3 dB | 0.0094 dB | ff_1v98_85C | 0.29 dB | |
| Model's own gain at 4 MHz | 18.5 to 21.5 dB | 20.05 to 20.09 dB | tt_1v80_27C (high) | 1.41 dB | |
| Sequencer bench around the model | 0 failed checks | 0 of 2,767 | tt_1v80_27C | | |
| Reset test | 0 unknown outputs | 0 of 2,449 instants | tt_1v80_27C | | |
| Routed sequencer, violations | 0 | 0 | | | |
| Routed sequencer, setup and hold slack, slow | at least 0 ns | 3.366 and 0.243 ns | ss_n40C_1v60 | 0.243 ns | |
| Routed sequencer, setup and hold slack, fast | at least 0 ns | 4.832 and 0.163 ns | ff_n40C_1v95 | 0.163 ns | |
| Pin reached by the transmitter | at least 4.9 V | 4.92 V | ff_1v98_85C | 0.02 V | 4.92 V |
| Core node during transmit | at most 1.98 V | 38 uV | ss_1v62_m40C | 1.98 V | 38 uV |
| Window 1 us after a transmit pulse | at most 40 mV | 6.1 mV | ff_1v98_85C | 33.9 mV | 7.0 mV |

The model's own gain, the transmitter's pin, the core node and the window after a transmit pulse are
the project's own rows: the model must stay in the specification's gain range at every corner, the
transmitter must reach 4.9 V on the pin, the core side of the isolation switch must stay under 1.98 V
while it does, and a window started 1 us after the transmitter releases a still ringing disc must
calibrate within the residual offset limit. A goal holds the gain at 4 MHz within 19.5 to 20.5 dB.

The drift figure follows the last packets of Calibrate: each packet is drawn from vp, so vp ends
Calibrate up to about 0.5 mV from its final value and recovers through the precharge's filter in the
first microseconds of Active, which moves out by twelve times as much. At ff_1v98_85C it has read
0.83, 2.79 and 2.05 mV in the last three extracted runs, as the last dither steps differ.

The extracted run also reports, without a limit:

| Figure | Range over corners and samples |
|---|---|
| Wake step, out - vref when the first decision is taken | -4.1 to 171 mV |
| Last packet, read 39 ns after its clock edge | -9.8 to 10.5 mV |
| vp error when hold falls, and when cal falls | -4.0 to 2.8 mV, and -0.30 to 0.22 mV |
| Off current from the supply, clock stopped (bias bench) | 0.001 to 0.025 uA |
| Pin when a window starts 1 us after a transmit pulse, and when it is connected | 511 to 586 mV, and 1.0 to 1.3 mV |

The wake step is the error that the first decision sees. It holds the OTA's offset and its wake
transient, so it is not the offset before calibration. Out dithers by about one packet around vref
through Calibrate, so the settling time of most runs is the end of Calibrate.

The input noise splits as follows in the extracted run (shares of the noise power at 85 C, from the
noise bench's post script):

| Corner | OTA | Precharge | Bias | Input switch | Other |
|---|---|---|---|---|---|
| tt_1v80_27C | 82.4 % | 10.8 % | 4.6 % | 1.9 % | 0.3 % |
| ss_1v62_m40C | 88.2 % | 6.7 % | 2.6 % | 2.3 % | 0.3 % |
| ff_1v98_85C | 72.1 % | 16.3 % | 9.7 % | 1.5 % | 0.3 % |

The echo bench at ss_1v62_m40C with larger bursts (`make linear-range`, table in
`doc/linear_range.md`) gives the same gain within 0.01 dB up to 60 mV and 0.4 dB less at 80 mV, where
out swings 1.54 V peak to peak on the 1.62 V supply. Echoes up to 60 mV are linear at the lowest
supply.

`make crossings` runs each block's shortest bench at the crossings that the ranges allow beyond the
three corners: ff at 1.62 V and 85 C, ss with low resistors and capacitors, and ff with high ones. Its
table is `doc/crossings.md`, and every row holds there. The comparator's packet step, which once
reached 10.6 mV down and 10.8 mV up at ff 1.98 V 85 C with high capacitors, is 9.41 mV down and
9.47 mV up there and 6.97 to 7.02 mV at the other two crossings (`signoff sim
signoff/crossings/crossings.toml comparator_step` at the three crossings, commit c6133c1), since each
packet capacitor has a larger one in series.

![Echo bench at tt_1v80_27C: transmit pulse on the pin, calibration of out onto vref and the
amplified 4 MHz burst](doc/plots/echo_tt_1v80_27C.png)

The plot is the echo bench at tt_1v80_27C with the drawn blocks extracted, from `make demo`. The
transmitter drives the pin to 4.9 V at 0.3 us and is released at 2 us, start rises at 3 us, out is
calibrated onto vref by 6.5 us, and the 5 mV burst from 7.5 us comes out at 20.07 dB.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| pin | analog in | transducer pin, rests at vss through 1 kOhm, held at vss in Bias; takes the 0 to 5 V transmit edge in Off |
| out | analog out | amplifier output, about vdd/2 at rest; up to 5 pF of load |
| vref | analog in | mid-supply reference that calibration steers out onto |
| clk | in | 50 MHz clock; the comparator uses it during Calibrate, and the sequencer on every edge |
| bias_en, amp_en, conn, hold, cal | in | controls from the sequencer |
| vdd, vss | supply | 1.62 to 1.98 V |

The sequencer `rtl/bocrx_seq.sv` takes clk, rst_n (asynchronous stop), start, bias_cycles[7:0],
cal_cycles[7:0] and active_cycles[15:0], and drives phase[1:0] and the five controls.

| Phase | phase | bias_en | amp_en | conn | hold | cal | Length |
|---|---|---|---|---|---|---|---|
| Off | 0 | 0 | 0 | 0 | 1 | 0 | until start, sampled low once since the last window |
| Bias | 1 | 1 | 0 | 0 | 1 | 0 | bias_cycles, at least 40 |
| Calibrate | 2 | 1 | 1 | 1 | 0 | 1 | cal_cycles, at least 60 |
| Active | 3 | 1 | 1 | 1 | 0 | 0 | active_cycles, or while start is high when 0 |

On the way back to Off, conn opens one cycle before hold rises and the enables fall. After a window
ends, the sequencer waits in Off until start has been sampled low, so one request gives one window.
The transmitter may fire only in Off. The pin discharge switch closes while bias_en is high and conn
is low, so it is also closed for the one cycle between conn opening and the enables falling. Off
begins on the fourth rising clock edge after start falls, so fire the transmitter at least four clock
cycles (80 ns) after start falls, or once phase reads 0. The datasheet, `doc/datasheet.rst`, gives
the pins, the timing and the rules for integration in full.

## Model

`model/bocrx_model.sv` is a real-number SystemVerilog model of the front end for long records and for a
chip team's own simulations. It has the top's pins (pin is taken as the echo source's voltage behind
the disc's clamped capacitance C0) and a supply-current output, and it states its circuit equations
in one place: C0 and R_pin at the pin, the isolation switch, CI, CF and the rest of inn's capacitance,
a two-pole OTA, one charge packet on each clock edge that the comparator's gate passes in Calibrate
(its size from the supply), the leakage of inn, the OTA's output swing, a seeded input noise shaped
to the noise bench's density, and one supply current a phase. It steps those equations by the
trapezoidal rule every 0.5 ns.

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
21.5 dB. In the CI run below (commit 89dd677) the model's gain at 4 MHz was 20.05 to 20.09 dB against the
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

The sequencer passes start through two flip-flops, because it comes from the meter's controller with
no relation to the clock, and releases rst_n two clock edges after it rises; rst_n itself stops the
front end at once, without a clock. A start still high when rst_n is released counts as the request
already served. A phase ends when its count is reached or passed, so a count lowered while its phase
runs ends that phase at the next edge.

The `seq` bench of `signoff/bocrx.toml` (`tb/run_seq.sh`) runs two Icarus benches. The self-checking
bench `tb/bocrx_seq_tb.sv` drives the sequencer and the model, with the model's parameters from the
model bench's block runs at tt_1v80_27C: it checks each phase and its length, conn opening one cycle
before hold rises and the enables fall, start falling in each phase, rst_n in each phase with the
clock stopped, counts of 0, 255 and between, one window per request, a count lowered mid-phase, 300
windows with start edges at random phases of the clock (fixed seed), and that out is within 40 mV of
vref at the end of Calibrate and amplified about ten times in Active. It prints failures. The reset
test `tb/bocrx_seq_reset_tb.sv` starts nine copies from X, Z and random inputs, with the clock
stopped, unknown or running, and prints the output bits seen unknown after rst_n (unknown_outputs).
`make seq-bench` runs both with the parameters kept in `tests/cases/model/params_tt.txt`.

## Planted faults

Each is a patch that signoff applies to a copy of the project; each must turn a passing row into a
failing one.

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/bias_startup_load_on_enable.patch` | the bias generator's start-up load gated by the wrong polarity of its enable | the bias start-up row |
| `tests/faults/cicf_cf_four_units.patch` | CF netlisted and drawn with four units (CI/CF = 13) | the model's own gain row (LVS still matches) |
| `tests/faults/cicf_cf_unit_on_top.patch` | one CF unit's bottom plate wired to top in the layout | LVS of the cicf configuration |
| `tests/faults/seq_conn_with_hold.patch` | conn opening together with hold in the sequencer | the sequencer bench |

## Drawn blocks

The OTA, the comparator and the CI/CF array are drawn as Magic scripts in `layout/` that place the
kit's device generators and wire them. `make gds` writes `build/gds/CELL.gds`. Each block has its own
configuration of kind analog in `signoff/`, which checks DRC in KLayout and Magic, LVS against the
block's schematic, extraction, and one row of its own on the extracted netlist at the three corners.
The whole-circuit benches in `signoff/bocrx.toml` simulate these three blocks from their extracted
layouts. Magic gives every finger of a multi-finger device its own transistor, so `make extract`
merges the parallel fingers back into one device each (`scripts/merge_fingers.py`); signoff checks
that the merged netlist matches the schematic and keeps Magic's capacitance. On the OTA's own bench
the merged and unmerged netlists give the same phase margin within 0.07 deg. The isolation switch, the
bias generator and the precharge are simulated from their schematics with estimated wire loads, and
so are the wires between blocks.

| Block | Size | Matching | Own row, worst after extraction |
|---|---|---|---|
| ota | 107.8 x 50.0 um (5,386 um2) | input pair in ABBA units over two rows, NMOS mirror interdigitated, dummies at every end | phase margin in the CI/CF network, at least 65 deg: 65.1 deg at ff_1v98_85C, -40 C |
| comparator | 220.4 x 47.2 um (10,407 um2) | preamplifier pair ABBA between dummies, latch mirrored about its tail, loads and packet capacitors side by side | packet step, 5.6 to 10.4 mV: 7.48 mV up at ss_1v62_m40C, 8.60 mV up at ff_1v98_85C |
| cicf | 215.9 x 147.0 um (31,731 um2) | 9 x 7 common-centroid core (CF a cross on the centre unit) inside a ring of dummy units tied to vss | ratio error against 52/5, at most 0.5 %, 10 mismatch samples a corner: 0.090 % at ff_1v98_85C |

![OTA layout](doc/plots/layout_ota.png)

![Comparator layout](doc/plots/layout_comparator.png)

![CI/CF array](doc/plots/layout_cicf.png)

The comparator's figures are from `signoff run signoff/comparator.toml` of commit c6133c1
(2026-12-22, SIGNOFF PASS). Its load resistors are drawn 0.35 um wide and 38.65 um long (the kit
draws no 0.5 um high-resistance poly). Each packet capacitor is a 2 x 2 um MIM, the kit's smallest,
in series with a 10 x 4 um MIM whose middle node is parked at the driven plate's rest level while
the injector is parked. Against the small MIM alone, that lowers the extracted step by 10 to 12 %
at tt_1v80_27C and ff_1v98_85C and by 4 % at ss_1v62_m40C, where a low-threshold injector switch
now lets the packet settle within ph2. Extraction raises the packet step by about 10 % over the schematic (8.15 against 7.32 mV down
at tt_1v80_27C), because the wiring adds about 1.4 fF between the injector's top plate and each
middle node. Magic also counts the metal4 over metal3 under every
MIM unit as wiring (about 18.5 fF a unit), so the extracted CI and CF both read about 4.7 % high;
their ratio does not move.

## Sequencer flow

`make flow` (`flow/run.sh`) takes the sequencer through the PDK's stock OpenROAD flow scripts for
sky130hd at a 20 ns clock, in `build/flow`, on `NUM_CORES` cores (2 unless the environment sets it)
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
every cell and net by 5 % early and late. The counts are timed as inputs from the controller with a
6 ns input delay. start and rst_n are asynchronous, so each has a 5 ns bound to its synchroniser
without clock latency and no hold check. The controls must settle within the high half of the clock,
because the comparator takes cal while clk is low, so the outputs carry a 10 ns output delay into
50 fF. A sky130_fd_sc_hd__buf_2 drives every input. The SPEF comes from OpenRCX with the platform's
nominal rules and serves both corners.

The flow bench of the CI run below (commit 89dd677) gave these figures in 113 s of wall time on 2
cores, as its log gives:

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 3.366 ns | 4.832 ns |
| Worst hold slack | 0.243 ns | 0.163 ns |
| Routing and antenna violations | 0 | |

The worst setup slack at the slow corner is the path from active_cycles to phase through the count
compare, and at the fast corner the 5 ns bound on start; the worst hold slack at both is the removal
check of the synchronised reset. The routed block is 83.7 x 83.7 um with 33 flip-flops and
3,009 um2 of cells (47 % utilisation). Synthesis keeps one flip-flop for amp_en and phase[1], which
are equal in every state.

## Using it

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
| `make extract` | extracts each drawn block and merges its parallel fingers into `build/merged/` |
| `make plots` | draws each layout into `doc/plots/layout_NAME.png` (needs the klayout module in `$PYTHON_EXE`) |
| `make seq-bench` | runs the sequencer's self-checking bench around the model and its reset test, and prints failures and unknown_outputs |
| `make demo` | runs the echo bench at tt_1v80_27C and draws `doc/plots/echo_tt_1v80_27C.png` |
| `make datasheet-plots` | runs the ac and noise benches at the three corners and the wake bench at tt_1v80_27C, and draws the datasheet's `gain_corners.png`, `noise_density.png` and `wake_tt.png` in `doc/plots/` |
| `make model-records` | runs the model bench at the three corners and the long records on the model, and writes `doc/model_records.md` and its plots (outside CI) |
| `make crossings` | runs the blocks' benches at the crossings and writes `doc/crossings.md` (outside CI) |
| `make linear-range` | runs the echo bench at ss_1v62_m40C with bursts up to 80 mV and writes `doc/linear_range.md` (outside CI) |

The datasheet's three plots were made by `make datasheet-plots SIM_FLAGS="-j 6"` on commit b8384a1
on 2026-12-22 (`SIM_FLAGS` passes options to `signoff sim`, here six runs at a time). The OTA, the comparator and the CI/CF
array were simulated from their extracted layouts, and the isolation switch, the bias generator and
the precharge from their schematics. Each corner's curves are taken at that corner's own
temperature, and the wake run has no mismatch samples. The run took 93 s of wall time.

`.ci/run` installs what it uses, runs `make test`, prints `signoff/pending` and its own wall time.
`signoff/pending` lists every row, cell and fault that is not met or not built yet.

On a clean clone of commit 89dd677 with an empty HOME on 8 cores, `.ci/run` took 657 s of wall
time: 115 tests passed, and all four configurations ended SIGNOFF PASS (bocrx's spec in 438 s and its
three faults in 123 s, as signoff's log gives), with `signoff/pending` empty. The whole-circuit runs
logged these analysis times (ngspice's `rusage time`, eight runs at a time); the model bench took 29
to 94 s a corner, the sequencer bench (with its block runs for the model's parameters) 114 s and the
flow 113 s, from their folders' file times and the flow's log:

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| wake (3 nominal, 30 mismatch samples) | 33 | 51 to 77 | 2,005 |
| echo | 3 | 65 to 68 | 199 |
| rewake | 3 | 68 to 72 | 209 |
| drift (104.5 us) | 2 | 62 to 68 | 130 |

Each transient has a maximum step, and the bench clock stops low 0.1 us after Calibrate ends, because
nothing in the front end is clocked in Active and Active holds while start is high. When these changes
and reltol 1e-3 in place of 1e-4 were made, the wake, echo and rewake benches at tt were run both ways
on the circuit of that time: the rows' figures moved by at most 0.13 mV, 0.04 us and 0 dB, and each
run took 2.3 to 2.6 times less CPU time.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top `bocrx.spice` |
| `layout/` | Magic scripts of the drawn blocks |
| `benches/` | ngspice benches of the sign-off, the disc model, the bench transmitter, the co-simulated sequencer, `model/` with the model bench's block decks, and `meas/` with the measurement steps they share |
| `rtl/` | the sequencer |
| `model/` | the real-number model |
| `tb/` | the sequencer's self-checking bench and reset test, the model's stimulus bench, the window bench of the long records, and `run_seq.sh` |
| `flow/` | the sequencer's flow configuration, SDC, final checks and timing script, and `run.sh` |
| `scripts/` | the model bench, the long records, the datasheet's tables, the finger merge, the noise split by block, the flow's and the sequencer bench's figures, and the plot scripts |
| `signoff/` | the sign-off configurations, the copy of the locked limits, the pending list, and `crossings/` |
| `tests/` | tests of the measurement steps and scripts on inputs of known answer (`cases/`), and the planted faults (`faults/`) |
| `doc/` | datasheet (with its tables generated from a sign-off run), design review table, design failure notes, the model's records, crossing and linear-range tables, and plots |
