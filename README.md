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
(`doc/design.md`, "Make targets and run times").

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
