# bocrx

bocrx is a receive front end for a single-element piezo transducer in battery-powered ultrasonic flow
and density meters, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). A capacitively coupled
amplifier with an inverting gain of CI/CF = 52/5 wakes for each echo window, cancels its own offset
in its first microseconds by comparator feedback and charge packets, and keeps its input noise under
30 uV rms. It comes as one hard macro with its abstract (`layout/bocrx.tcl`, `make lef`) and a
synthesisable sequencer, which runs from the meter's 50 MHz clock or from the macro's own 38 to
70 MHz oscillator.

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
  osc_en --> [ osc ] --> clk_osc                     +--------+--------+
                                                              inn, vp
  clk, clk_osc, clk_sel, start, counts --> [ sequencer ] --> bias_en amp_en conn hold cal,
                                                             osc_en, clk_macro (to clk)
```

When start rises, the sequencer steps from Off through Bias (50 cycles of its clock, 1.0 us at
50 MHz) and Calibrate (125 cycles) into Active. With clk_sel high it runs from the macro's own
oscillator, which runs from start rising until the window has ended and start has been seen low. In Bias the bias and precharge come up with the OTA off, inn is
held at vp and out at vref, and the pin is disconnected and held at vss, so any charge that the
transmitter left on the disc is gone. In Calibrate the pin is connected and, on every clock edge,
the comparator moves one packet of about 16 fC onto inn, which steps out by about 8 mV towards
vref. In Active the amplifier runs open of any clock.

## Results

bocrx is one hard macro of 221.0 x 536.0 um (0.1185 mm2) with its abstract: every block is drawn,
the on-chip oscillator included, and the top joins them with straight straps. Every row of the
specification is met on the extracted macro at every corner, temperature and mismatch sample, all
nine configurations end SIGNOFF PASS, and `signoff/pending` holds no unmet row, only what the later
releases have not built yet (gain settings and the converter). The figures are the `signoff run signoff/bocrx.toml`
of the CI run below, on the fully extracted macro (its parallel fingers merged), except the phase
margin, whose bench breaks the loop at the OTA's output and so runs the core of the seven extracted
blocks without the top's wiring; a project row cross-checks it from a small step on the macro.
Worst means the worst over the three corners and, where the row asks, the temperatures -40, 27 and
85 C or the fixed-seed mismatch samples (ten per corner; five on the oscillator). Noise is an
estimate from .noise, with the input switch's kit term replaced by 4kT times its on-resistance. The
echo burst gain is the 4 MHz component of out over whole cycles of the burst (a single-bin DFT)
against the source's; the peak-to-peak gain is printed beside it (19.85 to 20.11 dB). The Before
column is the same row in the CI run of commit 89dd677, whose circuit commit 53189a3 kept (OTA,
comparator and CI/CF extracted, the other blocks and the wires between blocks from schematics with
estimated loads); its echo rows were recomputed with today's measurement by `signoff sim` of the
echo bench at the three corners on commit 53189a3 (2026-12-22). The mismatch samples are drawn
again whenever the extracted device list changes, as it did with the oscillator and the new
comparator.

| Row | Limit | Worst, extracted macro | Where | Margin | Before |
|---|---|---|---|---|---|
| Echo burst gain, typical | 18.5 to 21.5 dB | 20.05 dB | tt_1v80_27C | 1.45 dB | 20.06 dB |
| Echo burst gain, every corner | 18.5 to 21.5 dB | 19.82 to 20.05 dB | ff_1v98_85C (low) | 1.32 dB | 20.00 to 20.06 dB |
| Gain at 4 MHz | 18.5 to 21.5 dB | 19.82 to 20.07 dB | ff_1v98_85C, 85 C (low) | 1.32 dB | 20.00 to 20.08 dB |
| -3 dB bandwidth | at least 8 MHz (stretch 10) | 38.8 MHz | ss_1v62_m40C, 85 C | 30.8 MHz | 41.8 MHz |
| Input noise, 0.5 to 10 MHz | at most 30 uV (stretch 22) | 20.4 uV | ss_1v62_m40C, 85 C | 9.6 uV (1.6 to stretch) | 19.9 uV |
| Phase margin (seven extracted blocks) | at least 60 deg | 69.9 deg | ff_1v98_85C, -40 C | 9.9 deg | 68.9 deg |
| Bias start-up | at most 1.0 us | 0.085 us | tt_1v80_27C, -40 C | 0.92 us | 0.035 us |
| Enable to settled output | at most 5 us | 3.54 us | tt_1v80_27C | 1.46 us | 3.56 us |
| Residual offset, mismatch | at most 40 mV | 10.1 mV | tt_1v80_27C, sample 5 | 29.9 mV | 11.5 mV |
| Drift over 100 us at 85 C | at most 25 mV | 0.66 mV | ss_1v62_m40C | 24.3 mV | 2.05 mV |
| Active supply current | at most 3.0 mA | 1.40 mA | tt_1v80_27C | 1.60 mA | 1.32 mA |
| Model against transistors, gain at 4 MHz | at most 0.3 dB | 0.0108 dB | ff_1v98_85C | 0.29 dB | 0.0094 dB |
| Sequencer bench around the model | 0 failed checks | 0 | tt_1v80_27C | | 0 |
| Reset test | 0 unknown outputs | 0 | tt_1v80_27C | | 0 |
| Routed sequencer, violations | 0 | 0 | | | 0 |
| Routed sequencer, setup and hold slack, slow, at 70 MHz | at least 0 ns | 1.201 and 0.536 ns | ss_n40C_1v60 | 0.536 ns | 3.366 and 0.243 ns at 50 MHz |
| Routed sequencer, setup and hold slack, fast, at 70 MHz | at least 0 ns | 2.772 and 0.178 ns | ff_n40C_1v95 | 0.178 ns | 4.832 and 0.163 ns at 50 MHz |

The project's own rows, on the same run:

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| Supply rejection, vdd to out, 0.5 to 10 MHz, at -40, 27 and 85 C | at least 30 dB | 33.6 dB | ff_1v98_85C, -40 C | 3.6 dB |
| Drift over 100 us at -40 C, tt and ss | at most 25 mV | 1.61 mV | ss_1v62_m40C | 23.4 mV |
| Phase margin implied by a 9.4 mV step's overshoot on the macro, at -40, 27 and 85 C | at least 60 deg | 68.2 deg (2.5 % overshoot) | ff_1v98_85C, -40 C | 8.2 deg |
| Residual offset with vref at 0.45 vdd | at most 40 mV | 7.2 mV | ss_1v62_m40C | 32.8 mV |
| Residual offset with vref at 0.55 vdd | at most 40 mV | 5.5 mV | tt_1v80_27C | 34.5 mV |
| Window 1 us after a transmit pulse | at most 40 mV | 6.4 mV | tt_1v80_27C | 33.6 mV |
| Pin reached by the 2 Ohm bench transmitter | at least 4.9 V | 4.92 V | ff_1v98_85C | 0.02 V |
| Core node during transmit | at most 1.98 V | 0.62 mV | ff_1v98_85C | 1.98 V |
| Model's own gain at 4 MHz | 18.5 to 21.5 dB | 19.88 to 20.08 dB | ff_1v98_85C (low) | 1.38 dB |
| Enable to settled output on the macro's own oscillator | at most 5 us | 3.48 us | tt_1v80_27C | 1.52 us |
| Residual offset on the macro's own oscillator, five mismatch samples a corner | at most 40 mV | 10.8 mV | ff_1v98_85C, sample 1 | 29.2 mV |
| Echo burst gain, the macro's own configuration | 18.5 to 21.5 dB | 19.82 to 20.05 dB | ff_1v98_85C (low) | 1.32 dB |

The wake bench prints vp's distance from its final value when cal falls: at most 0.08 mV at the
three corners, and up to 0.95 mV over the mismatch samples (ss_1v62_m40C, sample 2), where the
boost replica's own mismatch sets it; that sample's offset is 3.6 mV, as its last packets fall on
the other side of vref. On the macro's own oscillator the wake bench reads 40.0, 51.1 and 65.6 MHz
at ss, tt and ff, and settles within 4.37 us over the five mismatch samples a corner
(ss_1v62_m40C, sample 2), where the samples' oscillators run at 39.4 to 41.2 MHz. A goal holds the
gain at 4 MHz within 19.5 to 20.5 dB. Each drawn block's own row, from its own configuration of the same run:

| Block | Row | Worst, extracted | Where |
|---|---|---|---|
| isolation | on-resistance from pin to top, at most 100 Ohm | 48.3 Ohm | ss_1v62_m40C, 85 C |
| bias | reference current, 11 to 33 uA | 13.08 to 28.47 uA | ss_1v62_m40C, -40 C (low) |
| precharge | vp from its final value when hold falls, at most 5 mV | 1.11 mV | ss_1v62_m40C |
| ota | phase margin in its CI/CF network, at least 65 deg (bias from the drawn bias block) | 68.5 deg | ff_1v98_85C, -40 C |
| comparator | packet step, 5.6 to 10.4 mV (bias from the drawn bias block) | 7.65 to 8.49 mV | ff_1v98_85C (high) |
| comparator | every packet of a ramp through the threshold at 70 MHz, high phase 5.7 or 8.6 ns: 5.6 to 10.4 mV, one sign change | 7.48 to 8.65 mV, 1 | ss_1v62_m40C (low) |
| osc | frequency 38 to 70 MHz at -40, 27 and 85 C | 39.33 to 67.90 MHz | ss_1v62_m40C, 85 C (low) |
| osc | duty cycle 40 to 60 % | 45.8 to 48.7 % | ss_1v62_m40C, 85 C |
| osc | first full period within 50 ns of osc_en | 41.0 ns | ss_1v62_m40C, 85 C |
| osc | shortest high phase over five stops at every phase, at least 5.7 ns; no pulse after a stop | 7.16 ns; 0 | ff_1v98_85C, -40 C |
| osc | running current at tt, at most 150 uA; off current at 27 C under 10 nA | 120.2 uA; 1.59 nA | ff_1v98_85C (off) |
| cicf | CI/CF ratio error, at most 0.5 % over 10 mismatch samples | 0.090 % | ff_1v98_85C, sample 3 |

### Budgets

| Budget | Figure | Met |
|---|---|---|
| Macro area, at most 0.12 mm2 | 0.1185 mm2 (221.0 x 536.0 um) | yes |
| Wiring capacitance on inn, at most 0.3 pF | 19 fF added by the top (1,326 fF on inn in the flat extraction against 1,307 fF in the blocks' own) | yes |
| No locked row's worst figure worse by more than a tenth of its margin than before | echo gain every corner 0.12 dB worse (allowed 0.14), gain at 4 MHz 0.10 dB worse (allowed 0.14), bandwidth 3.0 MHz lower (allowed 3.4), noise 0.50 uV worse (allowed 1.01), bias start-up 0.050 us slower (allowed 0.097), supply current 0.08 mA more (allowed 0.17), the model's agreement 0.0014 dB worse (allowed 0.029); every other row as good or better | yes |

The residual offset line was missed once in this release: with the oscillator and the new
comparator every mismatch sample was drawn again, and one (ss_1v62_m40C, sample 2) read 18.1 mV,
with vp 1.05 mV off when cal fell. The precharge's boost now stays on 0.16 to 0.41 us past hold's
fall (a 10 x 10 um delay gate in place of 10 x 5 um), so it takes up more of the first packets'
charge, which the comparator parks on vp; the worst is 10.1 mV, within the budget. It was missed on the
first assembled macro (echo gain every corner, noise and residual offset) too. Four changes met it
again: vp's slow tail at cold was removed in the precharge (the
filter's bypass made a transmission gate, and the boost held 0.09 to 0.23 us past hold's fall), the
echo gain is read from its 4 MHz component, each half of the OTA's NMOS mirror was degenerated by
about 20 Ohm, which took the input noise at ss_1v62_m40C, 85 C from 21.4 to 20.5 uV, and a 1.4 pF
bypass from the OTA's bias gate to vdd raised the supply rejection at 10 MHz and took the noise to
20.4 uV. The failure notes give the attempts that led there.

## Using it

You need the `signoff` command installed on this machine; it is the project's sign-off, and only a
last line of SIGNOFF PASS is signed off. You also need ngspice with its Icarus co-simulation, Icarus
Verilog, Magic, KLayout's Python module, Python 3 and the SKY130 kit under `$PDK_ROOT`; the
sequencer's flow also needs Yosys, OpenROAD, OpenSTA and the OpenROAD flow scripts under
`$FLOW_HOME`. The make targets install the Python packages they import.

| Command | What it does |
|---|---|
| `make test` | builds the sequencer, every layout, the macro's abstract and the extractions, runs the tests in `tests/`, and runs `signoff run` on each configuration in `signoff/` |
| `make demo` | runs the echo bench at tt_1v80_27C on the extracted macro and draws `build/demo/echo_tt_1v80_27C.png` |

The other targets, and the run times of the sign-off's benches, are in the design notes
(bocrx design notes, "Make targets and run times").

## CI run

`.ci/run` installs what it uses, runs `make test`, prints `signoff/pending` and its own wall time.
On a clean clone of commit ca14c44 with an empty HOME on 8 cores (2026-12-23) it took 886 s of wall
time: 166 tests passed, all nine configurations ended SIGNOFF PASS, and `signoff/pending` held only
what the later releases have not built yet. The results above are that run's. The commits after it
add documents and comments, redraw the plots and take the layouts' shared column check from the
painting procedures, with the same GDS. On a clean clone of commit 1b45ca1, the last of them but
this one, `.ci/run` took 881 s of wall time with the same verdicts and figures and 166 tests passed,
and `make demo` then drew its plot in 51 s (2026-12-23).

## Where the rest lives

| Document | What it holds |
|---|---|
| `doc/datasheet.rst` | pins with their layers and sides, phases and timing, characteristics, supply rejection, vref range, transmit pulse, overload recovery, integration rules, the model's use |
| `doc/design.md` | the drawn blocks and the macro, the real-number model, the sequencer and its flow, the planted faults, make targets and run times |
| `doc/design_review.rst` | every fault found in the plans and the landed circuits, and the test or run that covers it |
| `doc/failures.rst` | each design failure met: what failed, its cause, its fix |
| `signoff/pending` | every row, cell or fault not met or not built yet, with its reason |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top `bocrx.spice` |
| `layout/` | Magic scripts of the seven drawn blocks and of the macro's top, and `paint.tcl` with the painting procedures they share |
| `benches/` | ngspice benches of the sign-off, the disc model, the bench transmitter, the co-simulated sequencer, `model/` with the model bench's block decks, and `meas/` with the measurement steps they share |
| `rtl/` | the sequencer |
| `model/` | the real-number model |
| `tb/` | the sequencer's self-checking bench and reset test, the model's stimulus bench, the window bench of the long records, and `run_seq.sh` |
| `flow/` | the sequencer's flow configuration, SDC, final checks and timing script, and `run.sh` |
| `scripts/` | the model bench, the long records, the datasheet's tables, the finger merge, the noise split by block, the flow's and the sequencer bench's figures, and the plot scripts |
| `signoff/` | the sign-off configurations, the copy of the locked limits, the pending list, and `crossings/` |
| `tests/` | tests of the measurement steps and scripts on inputs of known answer (`cases/`), and the planted faults (`faults/`) |
| `doc/` | datasheet (with its tables generated from a sign-off run), design review table, design failure notes, the model's records, crossing and linear-range tables, and plots |
