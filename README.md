# bocrx

bocrx is a receive front end for a single-element piezo transducer in battery-powered ultrasonic flow
and density meters, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). A capacitively coupled
amplifier with an inverting gain of CI/CF = 10 wakes for each echo window, cancels its own offset in
its first microseconds by comparator feedback and charge packets, and keeps its input noise under
30 uV rms.

```
                                              CF 2.0 pF
                                      +-------||-------+
  disc      pin   +-----------+  top   CI     |  inn     |
  Vs + Z ----+----| isolation |---||---------+---|- \    |
             |    +-----------+  20 pF           |  OTA >-+---- out (5 pF load)
          R_pin        conn           vp -----+--|+ /    |
             |                               |    amp_en |
            vss                     +-----------+         |
                                    | precharge |    +----+-----------+
  bias_en --> [ bias ] --> ibias    +-----------+    |   comparator:   |<-- vref
                                                     | packets, preset |<-- clk
  clk, start, counts --> [ sequencer ]               +--------+--------+
           bias_en amp_en conn hold cal                       inn, vp
```

When start rises, the sequencer steps from Off through Bias (50 cycles of the 50 MHz clock) and
Calibrate (125 cycles) into Active. In Bias the bias and precharge come up with the OTA off, inn held
at vp and out at vref, and the pin disconnected. In Calibrate the pin is connected and, on every
clock edge, the comparator moves one packet of about 16 fC onto inn, which steps out by about 8 mV
towards vref. In Active the amplifier runs open of any clock.

## Results

All figures come from one `signoff run signoff/bocrx.toml` of this revision, on the schematic with
estimated wire loads (no block is drawn yet). Worst means the worst over the three corners and, where
the row asks, the temperatures -40, 27 and 85 C or the ten fixed-seed mismatch samples per corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Echo burst gain, typical | 18.5 to 21.5 dB | 19.53 dB | tt_1v80_27C | schematic, echo bench |
| Echo burst gain, every corner | 18.5 to 21.5 dB | 19.29 dB | ss_1v62_m40C | schematic, echo bench |
| Gain at 4 MHz | 18.5 to 21.5 dB | 19.23 dB | ss_1v62_m40C, -40 C | schematic, ac bench |
| -3 dB bandwidth | at least 8 MHz (stretch 10) | 12.9 MHz | ss_1v62_m40C, -40 C | schematic, ac bench |
| Input noise, 0.5 to 10 MHz | at most 30 uV (stretch 22) | 25.4 uV | ff_1v98_85C, 85 C | schematic, noise bench (estimate from .noise) |
| Phase margin | at least 60 deg | 83.1 deg | ff_1v98_85C, -40 C | schematic, loop bench |
| Bias start-up | at most 1.0 us | 0.033 us | ss_1v62_m40C, -40 C | schematic, bias bench |
| Enable to settled output | at most 5 us | 1.59 us | ff_1v98_85C | schematic, wake bench |
| Residual offset, mismatch | at most 40 mV | 11.5 mV | ss_1v62_m40C, sample 3 | schematic, wake bench |
| Drift over 100 us at 85 C | at most 25 mV | 0.87 mV | ff_1v98_85C | schematic, drift bench |
| Active supply current | at most 3.0 mA | 0.97 mA | tt_1v80_27C | schematic, wake bench |
| Pin reached by the transmitter | at least 4.9 V | 4.92 V | ff_1v98_85C | schematic, echo bench |
| Core node during transmit | at most 1.98 V | 37 uV | ss_1v62_m40C | schematic, echo bench |
| Model against transistors | at most 0.3 dB | not built | | |
| Sequencer bench, reset test, flow | 0 failures, no negative slack | not built | | |

The stretch noise row (22 uV) is missed at the fast and slow corners at 85 C. The same run reports,
without a limit, the offset before calibration (107 to 298 mV at out), the off current (under
0.03 uA), vp's error when hold falls (within 3.5 mV) and when cal falls (within 0.4 mV), and the pin
at the end of Calibrate (under 0.06 mV). The last packet moves out by 5.3 to 11.2 mV over the
corners and mismatch samples, read 39 ns after its clock edge. That is slightly wider than the
plan's 8 mV within 30 %, because the loop is still settling the previous packet when the next
decision is taken, so out dithers by about two packets during Calibrate.

![Echo bench at tt_1v80_27C: transmit pulse on the pin, calibration of out onto vref and the
amplified 4 MHz burst](doc/plots/echo_tt_1v80_27C.png)

The plot is the echo bench at tt_1v80_27C on the schematic, from `make demo`. The transmitter drives
the pin to 4.9 V at 0.3 us and is released at 2 us, start rises at 3 us, out is calibrated onto vref
by 6.5 us, and the 5 mV burst from 7.5 us comes out at 19.5 dB.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| pin | analog in | transducer pin, rests at vss through 1 kOhm; takes the 0 to 5 V transmit edge |
| out | analog out | amplifier output, about vdd/2 at rest; up to 5 pF of load |
| vref | analog in | mid-supply reference that calibration steers out onto |
| clk | in | 50 MHz clock, used only during Calibrate |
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

## Comparator layout

The comparator is drawn by `layout/comparator.tcl` from the kit's device generators, 189 x 47 um
(8,880 um2). Its devices stand in one row under a channel of metal3 tracks, one track a net, and each
pin rises on metal2 to its track. The preamplifier pair is interdigitated ABBA between shorted dummies,
the latch is mirrored about its tail, and the load resistors and the packet capacitors stand side by
side. The poly loads are drawn 0.35 um wide (the kit draws no 0.5 um high-resistance poly) and 38.65
um long for the same 39 kOhm, and the packet capacitors are 2 x 2 um, the kit's smallest MIM.

![Comparator layout](doc/plots/layout_comparator.png)

`signoff/comparator.toml` checks DRC, LVS and extraction, and runs the packet step bench on the
extracted netlist. One packet moves out by these amounts (charge onto inn over CF):

| Corner | Step down (out above vref) | Step up (out below vref) |
|---|---|---|
| tt_1v80_27C | 9.09 mV | 9.32 mV |
| ss_1v62_m40C | 8.02 mV | 7.77 mV |
| ff_1v98_85C | 9.52 mV | 9.73 mV |

The limit is 5.6 to 10.4 mV. The extracted steps are about 11 % above the schematic's (8.18 and 8.29
mV at tt), because the wiring adds about 1 fF between the injector's top plate and each bottom plate.

## Using it

You need the `signoff` command installed on this machine; it is the project's sign-off, and only a
last line of SIGNOFF PASS is signed off. You also need ngspice with its Icarus co-simulation,
Icarus Verilog, Python 3 with pytest, and the SKY130 kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make test` | builds the sequencer for co-simulation, runs the measurement tests in `tests/`, and runs `signoff run` on each configuration in `signoff/` |
| `make gds` | draws each script in `layout/` into `build/gds/` with Magic |
| `make plots` | draws each layout into `doc/plots/layout_NAME.png` |
| `make demo` | runs the echo bench at tt_1v80_27C and draws `doc/plots/echo_tt_1v80_27C.png` (needs matplotlib) |

`.ci/run` installs what it uses, runs `make test`, prints `signoff/pending` and its own wall time.
`signoff/pending` lists every row, cell and fault that is not met or not built yet.

One wake run (8.5 us of whole circuit at tt) costs 33 CPU seconds, and one drift run (104.5 us) costs
115 CPU seconds, so the drift bench keeps its clock running (the fallback of stopping the clock after Calibrate is not needed). All of `.ci/run`, tests and
sign-off, took 302 s of wall time on 8 cores.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top `bocrx.spice` |
| `benches/` | ngspice benches of the sign-off, the disc model, the co-simulated sequencer, and `meas/` with the measurement steps they share; `blocks/` holds the block benches used in design |
| `layout/` | Magic scripts of the drawn blocks |
| `rtl/` | the sequencer |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | tests of the measurement steps on signals of known answer (`cases/`) |
| `doc/` | design review table, design failure notes and plots |
