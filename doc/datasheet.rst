bocrx receive front end
=======================

bocrx is a receive front end for a single-element piezo transducer in battery-powered ultrasonic
flow and density meters, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). The transducer pin
reaches the amplifier through an isolation switch that keeps the transmitter's 0 to 5 V pulse off
the core. A two-stage Miller OTA with CI in its input and CF in its feedback (52 and 5 unit MIM
capacitors) amplifies the echo by CI/CF, 20 dB from the transducer source. The amplifier is powered
only for an echo window. When a window opens, a clocked comparator compares out with vref and
moves one charge packet onto the floating inverting input on each clock edge, which cancels the
amplifier's offset before the echo arrives. The companion sequencer ``bocrx_seq`` steps the front
end through its phases from a 50 MHz clock, or from the macro's own 38 to 70 MHz oscillator, so the
meter needs no clock during a window.

Block diagram
-------------

Every block is drawn, and the top joins them into one hard macro of 221.0 x 536.0 um (0.1185 mm2)
with its abstract, ``build/lef/bocrx.lef`` from ``make lef``. The figures below come from the
extracted macro unless they say otherwise.

::

                    +---------------------------------------------------------------+
                    | bocrx                                   CF                    |
                    |                                 +-------||-------+            |
          pin       |  +---------------+  top   CI    |  inn           |            |
    disc ---o-------+--|   isolation   |------||------+------|- \      |            |
                    |  |  pass switch  |              |      |   >-----+------------+---o out
                    |  |  discharge    |              |  +---|+ /      |            |
                    |  |  R_pin        |              |  |     OTA     |            |
                    |  +---------------+              |  | vp          |            |
                    |                                 |  |             |            |
                    |   +-----------+     vp          |  |  +----------+--------+   |
                    |   | precharge |-----------------|--+--|     comparator    |---+---o vref
                    |   +-----------+                 |     |  packets onto inn |---+---o clk
                    |                                 +-----|  presets inn, out |   |
                    |   +------+                            +-------------------+   |
                    |   | bias |--> bias currents of the OTA, precharge, comparator |
                    |   +------+                                                    |
                    |   +-----+                                                     |
                    |   | osc |--> clk_osc                                          |
                    |   +-----+                                                     |
                    +-----o---------o---------o---------o---------o------o------o---+
                       bias_en   amp_en     conn      hold       cal   osc_en clk_osc
                          ^         ^         ^         ^         ^      ^      |
                          +---------+---------+---------+---------+------+      v
                                 bocrx_seq <-- clk, clk_sel, rst_n, start, counts; clk_macro --> clk


Pins
----

The top is the subcircuit ``bocrx`` in ``cells/bocrx.spice``; the last two columns give each pin's
place on the macro, from its abstract.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Meaning
   * - pin
     - analog in
     - Transducer pin. It rests at vss through R_pin (1 kOhm) and takes the transmitter's 0 to 5 V
       pulse while conn is open. The discharge switch holds it at vss while bias_en is high and conn
       is low.
   * - out
     - analog out
     - Amplifier output, inverting. It is held at vref while hold is high.
   * - vref
     - analog in
     - Mid-supply reference. Calibration steers out onto it.
   * - clk
     - in
     - The sequencer's clk_macro: the bench clock of 50 MHz or the oscillator's 38 to 70 MHz. The
       comparator takes it only while cal is high.
   * - bias_en
     - in
     - Enables the bias generator and the precharge. With conn low, it also closes the pin's
       discharge switch.
   * - amp_en
     - in
     - Enables the OTA.
   * - conn
     - in
     - Closes the pass switch from pin to top. While it is low, top is clamped to vss.
   * - hold
     - in
     - Presets inn to vp and out to vref, and lets the precharge boost charge vp. The boost runs on
       for 0.16 to 0.41 us after hold falls, so vp is settled again before Calibrate ends.
   * - cal
     - in
     - Lets the comparator move one packet onto inn on each rising clock edge.
   * - osc_en
     - in
     - Runs the oscillator. It starts within 50 ns and stops only with clk_osc low.
   * - clk_osc
     - out
     - The oscillator's clock, for the sequencer's clk_osc; low while stopped.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

Pin places on the macro (origin at its lower left corner):

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Pin
     - Layer
     - Side and place (um)
   * - pin
     - metal3
     - right edge, y 35.6 to 38.6 (3 um wide for the transmit pulse)
   * - out
     - metal4
     - right edge, y 199.7 to 200.3
   * - amp_en
     - metal4
     - right edge, y 193.25 to 193.75
   * - vref
     - metal4
     - right edge, y 268.35 to 268.85
   * - cal
     - metal4
     - right edge, y 281.95 to 282.45
   * - hold
     - metal4
     - right edge, y 284.05 to 284.55
   * - clk
     - metal4
     - right edge, y 292.35 to 292.85
   * - bias_en
     - metal2
     - bottom edge, x 169.36 to 169.64
   * - conn
     - metal2
     - bottom edge, x 170.36 to 170.64
   * - osc_en
     - metal2
     - bottom edge, x 21.30 to 21.50
   * - clk_osc
     - metal2
     - bottom edge, x 51.15 to 51.35
   * - vdd
     - metal5
     - bottom edge, x 100 to 110
   * - vss
     - metal5
     - left edge, the full height

The sequencer is the module ``bocrx_seq`` in ``rtl/bocrx_seq.sv``. Its five controls, osc_en and
clk_macro drive the pins of the same names on the top (clk_macro into clk), and clk_osc comes from
the top's pin of that name.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Meaning
   * - clk
     - in
     - 50 MHz bench clock, used while clk_sel is low.
   * - clk_osc
     - in
     - The macro's own oscillator, used while clk_sel is high.
   * - clk_sel
     - in
     - Static clock select: 0 the bench clock, 1 the oscillator. Change it only while rst_n is low.
       Every state change happens on a rising edge of the selected clock.
   * - rst_n
     - in
     - Asynchronous stop, active low. It sets the outputs of Off at once, without a clock, and the
       sequencer leaves reset on the second rising clock edge after rst_n rises. A start that is
       high at the third rising clock edge after rst_n rises counts as the request already served:
       the sequencer stays in Off until start has been low and rises again.
   * - start
     - in
     - Window request. It passes two synchroniser flops, so it may change at any time.
   * - bias_cycles[7:0]
     - in
     - Length of Bias in clock cycles. Values below 40 run 40. The three counts are taken into
       registers on every edge in Off, so a count written during a window applies to the next one.
   * - cal_cycles[7:0]
     - in
     - Length of Calibrate in clock cycles. Values below 60 run 60.
   * - active_cycles[15:0]
     - in
     - Length of Active in clock cycles. 0 holds Active while start is high.
   * - phase[1:0]
     - out
     - 0 Off, 1 Bias, 2 Calibrate, 3 Active.
   * - bias_en, amp_en, conn, hold, cal
     - out
     - Registered controls for the front end.
   * - osc_en
     - out
     - rst_n and clk_sel and (start or not idle), for the macro's osc_en; low while clk_sel is low.
   * - clk_macro
     - out
     - The selected clock, for the macro's clk.

Operation
---------

A window runs through the phases below. The lengths are those of the verification benches, which
tie bias_cycles to 50, cal_cycles to 125 and active_cycles to 0.

.. list-table::
   :header-rows: 1
   :widths: 14 8 9 9 8 8 8 36

   * - Phase
     - phase
     - bias_en
     - amp_en
     - conn
     - hold
     - cal
     - Length
   * - Off
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - until a new request
   * - Bias
     - 1
     - 1
     - 0
     - 0
     - 1
     - 0
     - bias_cycles (50 cycles, 1.0 us), at least 40
   * - Calibrate
     - 2
     - 1
     - 1
     - 1
     - 0
     - 1
     - cal_cycles (125 cycles, 2.5 us), at least 60
   * - Active
     - 3
     - 1
     - 1
     - 1
     - 0
     - 0
     - active_cycles, or while start is high when 0
   * - Release
     - 2 or 3
     - 1
     - 1
     - 0
     - 0
     - 0
     - one cycle, on the way from Calibrate or Active to Off

In Off the amplifier, the bias and the precharge are off, the pass switch is open, and out is held
at vref. In Bias the bias generator and the precharge come up while the OTA stays off, inn is
held at vp and out at vref, and the discharge switch holds the pin at vss, so any charge that the
transmitter left on the disc is gone before the pin is connected. Calibrate connects the pin, lets
go of inn and out, and turns the OTA on; the precharge's boost runs on for 0.16 to 0.41 us and
takes back the charge that the OTA's turn-on and the first packets put on vp. On each rising clock
edge the comparator then decides whether out is above or below vref and moves one packet of the
matching sign onto inn, so out walks onto vref and dithers around it by about one packet. In Active nothing in the front end is clocked.

Bias begins on the third rising clock edge at which start is high, 2 to 3 clock cycles (40 to 60 ns)
after start rises. A request is taken only if start has been sampled low since the last window, so
start held high gives one window. Bias, Calibrate and Active then last exactly their counts.

A window ends when start is sampled low or when a nonzero active_cycles count runs out. From
Calibrate or Active the sequencer passes through Release for one cycle, in which conn opens while
hold is still low and the enables are still high, so the preset that hold starts never draws charge
through the pin. hold rises and the enables fall on the next edge, and phase reads 0 from then on.
During Release phase still shows the phase that was left. A start that falls in Bias returns the
sequencer to Off directly, since conn is still open there. After start falls, conn opens on the
third rising edge that samples it low and Off begins on the fourth, at most 4 clock cycles (80 ns)
after start falls.

On-chip clock
-------------

The cell ``osc`` in the macro is an RC relaxation oscillator with no bias current of its own: a
timing node charged through a high-resistance poly resistor between two equal MIM capacitors, a
low-threshold inverter that senses it, and a driver that kicks the node by half the supply through
one of the capacitors. A latch lets osc_en stop it only while clk_osc is low, so no high phase is
cut short. The sequencer selects it with clk_sel high:

* ``osc_en = rst_n and clk_sel and (start or not idle)``. idle is a flop, cleared by reset, that sets
  in Off once the reset synchroniser has released and start has been seen low, and clears when a
  window begins.
* After rst_n rises the oscillator runs for a few edges, until the sequencer is armed, and stops.
  start rising restarts it before any edge is needed; its first full period ends within 50 ns, and
  the synchroniser sees start two edges later. It then runs until the window has ended and start
  has been seen low.
* clk_sel may change only while rst_n is low. The sequencer's clock is a mux of clk and clk_osc, and
  clk_macro, the macro's clk, is that clock. The controls change about 0.55 ns after clk_macro rises,
  inside its high phase, on both clocks (routed netlist at tt; its flow is timed at 70 MHz).

The oscillator alone, extracted, loaded with 50 fF for the route to the sequencer (``signoff run
signoff/osc.toml`` on commit 9794f9a):

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 12 14 14 16

   * - Corner
     - Temp (C)
     - Frequency (MHz)
     - Duty (%)
     - First full period (ns)
     - Shortest high phase (ns)
     - Current running (uA)
   * - tt 1.80 V
     - -40 / 27 / 85
     - 51.88 / 51.19 / 50.42
     - 48.0 / 47.5 / 47.0
     - 30.3 / 30.9 / 31.6
     - 9.25 / 9.28 / 9.32
     - 114.5 / 120.1 / 124.7
   * - ss 1.62 V
     - -40 / 27 / 85
     - 40.03 / 39.77 / 39.33
     - 47.1 / 46.5 / 45.9
     - 39.6 / 40.2 / 41.0
     - 11.75 / 11.68 / 11.65
     - 74.6 / 78.6 / 81.8
   * - ff 1.98 V
     - -40 / 27 / 85
     - 67.90 / 66.76 / 65.48
     - 48.7 / 48.3 / 47.9
     - 23.0 / 23.5 / 24.1
     - 7.16 / 7.24 / 7.31
     - 179.3 / 185.4 / 190.6

Rows: 38 to 70 MHz and 40 to 60 % at every corner and temperature, first full period within 50 ns,
shortest high phase at least 5.7 ns over five stops at every phase, no pulse after a stop, at most
150 uA at tt and an off current under 10 nA at 27 C (1.02 nA at tt, 1.59 nA at ff; 13.9 nA at ff
85 C). The spread over corners and temperature is 1.73 to 1, so the window has about 3.5 % to spare
at each end; mismatch and the skewed corners were not simulated. A window of the default counts
(50 + 125 cycles) ends 4.7 us after start at 38 MHz, inside the 5 us settling row, and the wake
bench on the oscillator holds that row and the residual offset row at every corner (below). The
comparator's own rows run at 70 MHz with the high phase and the low phase each at 5.7 ns.

Electrical characteristics
--------------------------

.. include:: characteristics.rst

Gain is taken from the transducer source in series with the disc's clamped capacitance C0 to out.
The echo burst gain is the 4 MHz component of out over whole cycles of the burst (a single-bin
DFT) against the source's; the peak-to-peak gain is reported beside it.
The noise is an estimate from .noise in Active: ngspice has no periodic noise analysis, and its
devices are silent in a transient. On the six blocks extracted apart, whose device names keep their
blocks, the OTA gave 73 to 92 % of it at 85 C, the precharge and the bias generator most of the rest
through vp (signoff sim of the noise bench at the three corners at commit 6853c61, with the
precharge still a schematic); the flat macro splits off only the input switch's share. The phase margin comes from the
six blocks extracted apart, because its bench opens the loop at the OTA's output inside the macro;
a 9.4 mV step on the extracted macro cross-checks it with the phase margin of the second-order loop
that gives the same overshoot (phase margin implied by a small step's overshoot, in the table),
and the bias start-up from the bias bench, which joins the extracted blocks without the top.

Input range
   At the lowest supply (ss_1v62_m40C) the echo bench gives the same gain within 0.01 dB for bursts
   up to 60 mV and 0.4 dB less at 80 mV, where out swings 1.54 V peak to peak (``make
   linear-range``, Linear input range, extracted OTA, comparator and CI/CF array). Echoes up to
   60 mV are linear over the whole supply range. The model's long record (Long records on the model)
   shows the same echoes at the three corners.

Supply current and energy
   The front end draws its Active current only in a window; Bias takes the bias and precharge
   currents with the boost, and Calibrate adds the comparator. The table above gives each phase's
   current from the model bench's block runs, and the off current with the clock stopped. The
   model's record of 100 windows at tt_1v80_27C (Long records on the model) gives 30.3 nC for a
   measurement of 1 us Bias, 2.5 us Calibrate and 20 us Active, 3.8 nC of it for the wake, so
   100 measurements a second draw 3.0 uA on average.

Supply rejection
   Out rejects ripple on vdd by at least 33.6 dB from 0.5 to 10 MHz, both ends included, on the
   extracted macro in Active at every corner and temperature, with the controls driven from the
   same supply (``benches/psrr.sp``, the CI run of commit c8045ca; project row at least 30 dB):

   ============== ===== ======= ========== ======= ======= ======= =======
   Corner         Temp  0.1 MHz 0.5 to 10  1 MHz   4 MHz   10 MHz  50 MHz
                                MHz, least
   ============== ===== ======= ========== ======= ======= ======= =======
   tt_1v80_27C    -40 C 24.3 dB 34.0 dB    38.1 dB 38.8 dB 35.5 dB 30.3 dB
   tt_1v80_27C    27 C  25.2 dB 34.7 dB    38.5 dB 38.6 dB 35.3 dB 30.4 dB
   tt_1v80_27C    85 C  25.5 dB 35.3 dB    39.8 dB 41.6 dB 38.4 dB 32.0 dB
   ss_1v62_m40C   -40 C 23.3 dB 34.3 dB    37.9 dB 37.5 dB 34.3 dB 30.2 dB
   ss_1v62_m40C   27 C  24.5 dB 34.4 dB    38.4 dB 37.6 dB 34.4 dB 30.3 dB
   ss_1v62_m40C   85 C  25.0 dB 35.4 dB    39.3 dB 38.7 dB 35.4 dB 30.7 dB
   ff_1v98_85C    -40 C 25.1 dB 33.6 dB    37.5 dB 39.0 dB 35.8 dB 30.4 dB
   ff_1v98_85C    27 C  25.7 dB 34.1 dB    38.1 dB 39.5 dB 36.3 dB 31.0 dB
   ff_1v98_85C    85 C  25.8 dB 34.3 dB    39.2 dB 44.4 dB 44.7 dB 36.0 dB
   ============== ===== ======= ========== ======= ======= ======= =======

   So 1 mV of supply ripple in the band moves out by at most 21 uV, about 2 uV at the input. Below
   0.5 MHz the precharge's source sets the figure, and the band's least lies at its low end at ff;
   at ss it lies at 10 MHz, where a 1.4 pF capacitor from the OTA's bias gate to vdd holds it. Out
   follows vss within 0.3 dB, because it is referred to the macro's vss while the bench's vref
   source and load sit on the board's ground: keep vref's divider and the load on the macro's vss.

vref range
   Drive vref between 0.45 vdd and 0.55 vdd. The residual offset there is at most 7.2 mV at
   0.45 vdd and 5.5 mV at 0.55 vdd over the three corners (project rows, one run each, no mismatch
   samples, extracted macro, CI run of commit ca14c44). Far below that range the comparator's NMOS preamplifier turns off at
   ss -40 C: with vref at 0.55 V there the latch decides one way on every edge and out is walked
   into vss (a review's stress run on the extracted blocks at 1.62 V).

Transmit pulse
   R_pin is two 5.73 x 34 um high-resistance poly legs in parallel (994 Ohm at tt). Each 0 to 5 V
   transmit pulse of 125 ns through 2 Ohm with 2 ns edges (the echo bench's transmitter) drives at
   most 4.97 mA through it (0.43 mA per um of width in each leg) and dissipates 2.85 to 2.89 nJ in
   it, from the echo bench's pin voltage and R_pin's typical value, at the three corners (CI run of
   commit ca14c44).

Overload recovery
   An echo beyond the linear input range clamps the pin's negative half-cycles, and the rectified
   charge drains through R_pin (C0 + Cm), about 1.7 us; out stays near a rail meanwhile. The table
   is ``make overload`` on the extracted macro at ss_1v62_m40C (Overload recovery): 8-cycle 4 MHz
   bursts, recovery from the burst's end until out stays within 10 mV of its final level.

   ================ ============== =================
   Burst amplitude  Recovery       Offset afterwards
   ================ ============== =================
   0.1 V            2.44 us        -0.11 mV
   0.3 V            3.85 us        -0.10 mV
   0.5 V            4.63 us        -0.08 mV
   1.0 V            10.41 us       -1.63 mV
   ================ ============== =================

   No overload leaves a lasting offset: the offset afterwards is out less vref at the end of each
   24 us run.

Drawn cells
   ============ ================= ========== =================================================
   Cell         Size              Area       Matching
   ============ ================= ========== =================================================
   bocrx        221.0 x 536.0 um  118,456    the seven cells, six in one column, vss ring and
                                  um2        vdd straps, inn shielded on metal5
   isolation    62.6 x 28.2 um    1,790 um2  thick-oxide switches in a p+ ring and an n-well ring
   bias         82.8 x 18.9 um    1,561 um2  common-centroid NMOS row, PMOS mirror ABBA
   precharge    219.5 x 221.7 um  48,663 um2 44 MIM units over the devices, mirror interdigitated
   ota          108.8 x 60.0 um   6,524 um2  input pair ABBA over two rows in a tail well
   comparator   218.5 x 47.2 um   10,316 um2 preamplifier pair ABBA, latch drawn as mirrored halves
   osc          43.6 x 22.1 um    960 um2    the two timing capacitors alike and side by side
   cicf         215.9 x 147.0 um  31,731 um2 9 x 7 common-centroid core in a ring of dummies
   bocrx_seq    83.7 x 83.7 um    7,005 um2  routed on sky130hd, 33 flip-flops, 3,009 um2 of cells
   ============ ================= ========== =================================================

   The sequencer is not part of the macro; the chip places it beside it.

Integration
-----------

Reference and load
   Drive vref at vdd/2. Every bench drives it from vdd/2 through 1 kOhm with 100 pF to vss, and the
   results hold for that source. Load out with at most 5 pF, the load of every bench.

Clock
   Run clk at 50 MHz (the benches drive it through 50 Ohm with 0.5 ns edges). The comparator needs it
   through Calibrate, and the sequencer needs it in every phase, including Active. Without a clock in
   Active the sequencer can neither see start fall nor count active_cycles, so the window does not
   end, and conn stays closed, until the clock runs again. The comparator ignores the clock outside Calibrate, so a free-running clock
   is the simplest choice.

Starting and stopping
   Use start to open and close windows. Use rst_n when the clock is not running or the front end
   must stop at once. rst_n opens conn and raises hold in the same instant, so it skips the Release
   step. A start that is high at the third rising clock edge after rst_n rises counts as the
   request already served: the sequencer stays in Off until start has been low and rises again.

Firing the transmitter
   Fire the transmitter only in Off, with conn open and bias_en low. After start falls, wait at least
   4 clock cycles (80 ns at 50 MHz) with the clock running, or until phase reads 0, which it does
   only in Off. Holding rst_n low also gives Off. Never fire it while conn is closed. The pulse then
   reaches CI through the pass switch and drives out to a rail, where out stays until the charge
   left on the disc has decayed through R_pin, for more than a microsecond. Do not drive the pin in
   Bias or Release either, because the discharge switch then holds it at vss. While the transmitter
   drives the pin, R_pin loads it with 1 kOhm to vss.

Next window after a transmit pulse
   Let go of the pin at least 1 us before start rises. That is the gap that the sign-off's rewake
   row covers. There the transmitter returns the pin to 0 V and releases it 0.27 us after its
   pulse, so the disc still rings when it is released, and start rises 1 us later. The discharge
   switch empties the disc through Bias, before conn closes. Shorter gaps are not verified.

Amplifier current against excitation
------------------------------------

A quieter amplifier costs current for the whole time it is powered; a stronger echo costs
excitation energy. Each excitation cycle charges the disc's clamped capacitance C0 to the
transmit amplitude U, which stores C0 U^2 / 2 in C0. A driver that charges C0 hard from its supply
draws twice that, C0 U^2, a cycle, so its break-even current is twice the formula's. Raising the
amplitude by a factor k raises the echo by k and costs C0 U^2 (k^2 - 1) / 2 more each cycle. An
amplifier current Iamp drawn from Vsup for the time Tamp that the amplifier is powered per
excitation cycle costs Iamp Vsup Tamp. The two break even at

.. math::

   I_{amp} = \frac{C_0 U^2 (k^2 - 1)}{2 V_{sup} T_{amp}}

An amplifier change that buys the same signal-to-noise gain as k for less extra current than Iamp
saves energy; one that needs more is beaten by a stronger excitation.

Worked example with this design's figures: C0 = 1.30 nF, U = 5 V, Vsup = 1.8 V, and one
measurement of the long record, Tamp = 1 us of Bias + 2.5 us of Calibrate + 20 us of Active =
23.5 us. Doubling the excitation (k = 2, 6 dB more echo) costs
1.30 nF x 25 V^2 x 3 / 2 = 48.8 nJ a cycle, which equals Iamp = 48.8 nJ / (1.8 V x 23.5 us) =
1.15 mA. Halving the input noise instead (also 6 dB) would need about four times the input pair's
transconductance, several mA more in the OTA at this noise split, so doubling the excitation is the
cheaper way at this window length. With a 200 us window the same k gives Iamp = 0.13 mA, and the
amplifier's current matters more.

The model
---------

``model/bocrx_model.sv`` is a real-number SystemVerilog model of the front end for a chip team's
own simulations and long records. It has the top's pins, with pin taken as the echo source's voltage
behind C0, and adds a supply-current output. It reads like its circuit equations: C0 and R_pin at the
pin, the switch's on-resistance, CI, CF and the capacitance of inn, a two-pole OTA, one charge packet
a gated clock edge during Calibrate with its size from the supply, the leakage of inn, the output
swing, a seeded input noise with the density of the noise bench, and one supply current a phase.
Its parameters come from a file (``+params=FILE``) that the model bench writes from block runs at
one corner (``signoff sim signoff/bocrx.toml model --corner C``, file params.txt in the run's
folder). The model bench compares it with the transistors on the same 4 MHz burst at every corner;
the characteristics above give that agreement. The model does not carry the OTA's own turn-on kick
when hold falls (about 150 mV for some 25 ns on the transistors at tt_1v80_27C), so its first
calibration decision can differ from the transistors' by one packet, and it takes the transmit pulse
as absent, since its pin input is the echo source behind C0. Its output swing is where the OTA keeps
a tenth of its open-loop gain, with a hard limit there.

Plots
-----

The plots come from ``make datasheet-plots SIM_FLAGS="-j 3"`` and ``make echo-plot``, run on the
circuit of commit ca14c44 on 2026-12-23, with every block drawn and the macro extracted. It runs
``signoff sim`` of the ac, noise and supply rejection benches at tt_1v80_27C, ss_1v62_m40C and
ff_1v98_85C (each at its own temperature) and of the wake bench at tt_1v80_27C without mismatch
samples, then ``scripts/plot_datasheet.py``.

.. figure:: plots/gain_corners.png

   Gain from the transducer source to out at the three corners, from the ac bench on the extracted
   macro. The bench holds the front end in Active and sets out at vref through a 1 GOhm path on inn.
   The gain falls below about 100 kHz, where R_pin meets the disc's capacitance, and dips near
   4.6 MHz at the disc model's parallel resonance.

.. figure:: plots/noise_density.png

   Input-referred noise density at the three corners, from the noise bench on the extracted macro.
   The density is ngspice's .noise output, which keeps the isolation switch's term as the kit's model
   gives it. Only the integrated figure of the noise row replaces that term by 4kT times the switch's
   on-resistance.

.. figure:: plots/psrr_corners.png

   Rejection of ripple on vdd at out from 0.1 to 51 MHz at the three corners, from the supply
   rejection bench on the extracted macro in Active. The dashed line is the row's 30 dB over its
   0.5 to 10 MHz band; below the band the precharge's source sets the figure.

.. figure:: plots/wake_tt.png

   Wake and calibration at tt_1v80_27C, from the wake bench on the extracted macro. start rises at
   0.5 us with the bench's counts and the transducer at rest. The left panels show out, vref and vp
   with hold and cal below, and the right panel shows out - vref over the last 0.3 us of Calibrate
   and the first 0.2 us of Active.

.. figure:: plots/echo_tt_1v80_27C.png

   The echo bench at tt_1v80_27C on the extracted macro: the transmit pulse on the pin, the
   calibration of out onto vref and the amplified 4 MHz burst.

.. figure:: plots/layout_bocrx.png

   The macro (221.0 x 536.0 um), from ``make plots`` on the GDS that ``make gds`` draws: the
   isolation block at the lower right, the CI/CF array, the bias block beside the OTA, the
   comparator and the precharge's capacitor array on top.

.. figure:: plots/layout_isolation.png

   The isolation block (62.6 x 28.2 um).

.. figure:: plots/layout_bias.png

   The bias block (82.8 x 18.9 um).

.. figure:: plots/layout_precharge.png

   The precharge (219.5 x 221.7 um): 44 MIM units over the devices.

.. figure:: plots/layout_ota.png

   The OTA (108.8 x 60.0 um).

.. figure:: plots/layout_comparator.png

   The comparator (218.5 x 47.2 um).

.. figure:: plots/layout_osc.png

   The oscillator (43.6 x 22.1 um): its two timing capacitors over the routing channel.

.. figure:: plots/layout_cicf.png

   The CI/CF array (215.9 x 147.0 um): CF a cross on the centre unit of a 9 x 7
   common-centroid core, inside a ring of dummy units tied to vss.

.. figure:: plots/model_window.png

   One echo window on the model at tt_1v80_27C, from ``make model-records``: wake, calibration
   and 200 us of Active with echoes of 5 to 80 mV (model, parameters from the model bench's block
   runs).
