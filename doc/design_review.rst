Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked only from the
specification and the plan. They worked concrete cases by hand; nothing was simulated in the review.
A second reading of the plan added the cases R2-1 and R2-2. Each row names the test or run that
fails if the fault comes back.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the pin connected during Bias, presetting inn to vp pulled 9 pC through the pin. The pin
       then relaxed through R_pin (C0 + Cm) = 34 us and out drifted 40 to 47 mV in a 100 us window at
       85 C, against the 25 mV limit.
     - serious
     - The pin is connected only when Calibrate starts, with pin and top at 0 V. The sequencer opens
       conn one cycle before hold rises on the way back to Off. R_pin is 1 kOhm, so a pin step decays
       with 1.7 us.
     - The drift row at ss and ff, 85 C. The wake bench prints the pin voltage at the end of
       Calibrate (pin_cal_mv) and in Active (pin_active_mv).
   * - DR-2
     - vp starts every window at 0 V. The bias-level current alone charged the 80 pF decoupling plus
       CI, CF and Cp to only 0.32 to 0.38 V of 0.55 V at ss -40 C when hold fell, and out ended at a
       rail.
     - serious
     - A boost source charges vp while hold is high. Calibrate lasts 125 cycles, three times the
       worst first error.
     - The settling and residual offset rows at ss -40 C. The wake bench prints vp's error when hold
       and cal fall (vp_err_hold_mv, vp_err_cal_mv).
   * - DR-3
     - The CPU table did not add up, and a 100 us drift run with the clock running costs as much per
       cycle as the wake run.
     - serious
     - The table was corrected and the first whole-circuit runs are timed. A drift run over 20 CPU
       minutes stops the bench clock after Calibrate. Circuit faults aim at short benches.
     - The run times in the README and the wall time printed by CI.
   * - DR-4
     - At the budget edges the switch noise, the noise gain and the loop crossover each came close to
       their limits.
     - minor
     - Switch at most 70 Ohm at tt, noise gain at most 12.6, GBW 150 to 220 MHz with the second pole
       at 70 MHz or more.
     - The noise row at 85 C and the phase-margin row at -40 and 85 C.
   * - DR-5
     - At 1.62 V a 50 mV echo times 10.6 plus the offset budget clips.
     - minor
     - Echoes up to 40 mV are quoted as linear at 1.62 V.
     - The datasheet's input range, from the echo bench at ss_1v62_m40C with bursts of 5 to 80 mV
       (make linear-range, Linear input range), and the model's echo-window record.
   * - DR-6
     - cal falling just after a rising clock edge gave the comparator a runt clock and a partial last
       packet.
     - minor
     - The comparator gates clk through a latch that takes cal only while clk is low.
     - The residual offset row. The wake bench prints the last packet step (last_step_mv); the
       comparator's block bench prints the shortest gated clock pulse.
   * - DR-7
     - Stopping needed a clock edge after start fell, and a count of 0 gave a 20 ns Bias and an
       uncalibrated Active.
     - minor
     - rst_n is the asynchronous stop. Bias and Calibrate last at least 40 and 60 cycles.
     - The sequencer bench, with counts of 0 and 255 and rst_n pulled with the clock stopped in
       every phase, and the reset test.
   * - DR-8
     - A 1 TOhm bench path on inn is as small as ngspice's gmin across the switch junctions, so the DC
       search failed at ss -40 C.
     - minor
     - A 1 GOhm path and a search bracketed beyond the rails. The deck prints the operating point and
       gives no figure unless out is within 50 mV of vref.
     - The ac, noise and loop benches at every corner and temperature, and the trim tests.
   * - DR-9
     - A transmitter left on the pin through 50 Ohm shunts the disc, and one released while the disc
       is charged leaves a long tail.
     - minor
     - The echo bench's transmitter returns the pin to 0 V and is released by a bench switch well
       before start.
     - The echo rows. The echo bench prints the pin voltage at start (pin_start_mv).
   * - R2-1
     - With active_cycles set and start held high, the sequencer went from Active to Off and, start
       still high, straight into the next window. The amplifier then never rests and conn can be
       closed at the next transmit pulse.
     - serious
     - One window per request: after a window ends, the sequencer stays in Off until start has been
       sampled low.
     - The sequencer bench, with start held high after a timed Active.
   * - R2-2
     - The echo bench drove the pin through 50 Ohm, so the pin reached only 3.5 to 4.1 V with a slope
       of 0.08 V/ns, and a switch that let a real transmit edge through could still meet the core
       peak goal.
     - serious
     - The echo bench drives the pin through 2 Ohm with 2 ns edges and a 5 V transmission gate. Its
       own row fails unless the pin reaches 4.9 V.
     - The rows transmit_pin_peak and the goal on core_peak_v.

Review of the first whole circuit
---------------------------------

The landed schematic was read netlist by netlist, and its benches, sign-off configuration and
noise terms were rerun. These cases came out of that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - A clean CI run took 2,073 s of wall time on 8 cores. One wake run took 194 CPU seconds and
       one drift run 17 minutes, because every transient stepped at its print step and the clock
       ran through Active.
     - serious
     - Each transient has a maximum step, the bench clock stops low 0.1 us after Calibrate ends,
       reltol is 1e-3, and each run ends once its figures are read. At tt the rows' figures moved
       by at most 0.13 mV, 0.04 us and 0 dB against the old settings on the same circuit.
     - The wall time that CI prints, and the CPU seconds per bench in the README.
   * - R3-2
     - At 85 C the bias generator's diode reached the input through the precharge source (a quarter
       of the noise power), and the OTA's mirror carried twice the pair's share.
     - serious
     - The precharge source's gate is filtered (about 0.5 MOhm and 10 pF) and bypassed while hold
       is high. The OTA's tail and second stage run 760 and 560 uA in place of 560 and 400 uA, so
       the pair's gm rises for the same mirror density. Supply current rises by 0.35 mA.
     - The noise rows at 85 C; the noise bench prints the shares of the OTA, bias, precharge and
       switch (noise_ota_pct and the like).
   * - R3-3
     - Phase margin of 83 to 94 deg left the gain at 4 MHz 0.4 to 0.8 dB under 20 dB.
     - serious
     - The Miller capacitor is 0.85 pF in place of 2.6 pF, and CI is 52 units against CF's 5, which
       makes up the disc's source loss.
     - The gain_4mhz and phase_margin rows, the goal on gain_4mhz (19.5 to 20.5 dB), and the
       OTA's own phase-margin row.
   * - R3-4
     - Out dithers by about two packets through Calibrate, so the settling time of some mismatch
       samples is the end of Calibrate.
     - minor
     - No fix, since the offset keeps its margin. The README gives the worst over the samples.
     - The residual offset row's samples.
   * - R3-5
     - offset_pre_mv was read inside the OTA's wake transient.
     - minor
     - The figure is printed as the wake step (wake_step_mv, signed), the error that the first
       decision sees.
     - The wake bench.
   * - R3-6
     - The block benches hard-coded the kit's path and the typical corner.
     - minor
     - Each drawn block has its bench under sign-off (ota_loop, comparator_step, cicf_ratio), with
       models, corners and seeds from signoff.
     - The configurations ota, comparator and cicf.
   * - R3-7
     - make demo stopped on a missing plotting package on a fresh machine.
     - minor
     - The demo and the tests install what they import; a test runs each plot script on a small
       known input.
     - tests/test_plots.py and make demo on a fresh clone.
   * - R3-8
     - A window started 1 us after the transmitter released a ringing disc kept 0.6 V on the pin,
       and the offset ended at 263 to 352 mV.
     - serious
     - The isolation block discharges the pin through a g5v0d10v5 switch while bias_en is high and
       conn is low, so the disc is empty when the pin is connected.
     - The rewake_offset row (rewake bench) at every corner.
   * - R3-9
     - start was sampled straight into the state register, and the step from Active to the
       release flips all three state bits. A start edge inside the sampling window could leave an
       invalid state or skip the cycle in which conn opens before hold rises.
     - minor
     - start passes a two-flop synchroniser, and rst_n clears the sequencer at once and is
       released two clock edges later. Bias begins on the third rising edge after start rises.
     - The sequencer bench, with start rising and falling at random phases of the clock over 300
       windows.

The same reading sent three facts to the datasheet, each stated in its section on integration: the
sequencer needs the clock in Active as well, to see start fall and to count active_cycles; rst_n
drops conn and raises hold together; and a transmit pulse with conn closed saturates out for 1.2 to
1.4 us.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - The comparator's packet step at ff, 1.98 V, 85 C with high resistors and capacitors is 10.6 mV
       down and 10.8 mV up, against the packet budget of 8 mV within 30 % (10.4 mV).
     - minor
     - Each packet MIM is in series with a 10 x 4 um MIM whose middle node is parked at the plate's
       rest level, and the injector switch is a low-threshold device: 9.41 and 9.47 mV at that
       crossing, 6.97 mV at the lowest.
     - make crossings (Crossings) and the comparator's own step rows at the three corners.
   * - B-2
     - start held high through rst_n began a new window after the release.
     - minor
     - The start synchroniser clears to 1, so a new window needs start seen low first.
     - The sequencer bench's reset_release check after a reset in each phase.
   * - B-3
     - A count lowered below the running count during its phase let the phase run until the
       counter wrapped (1.3 ms of Bias).
     - minor
     - A phase ends once its count reaches its length or passes it. Since DR2-6 the counts are
       registered in Off, so a count written during a window applies to the next one.
     - The sequencer bench's counts_held check.
   * - B-4
     - With the synchroniser, conn opens on the third rising edge after start falls and the enables
       fall one edge later, so three clock cycles from start falling to the transmit pulse no longer
       leave the pin's discharge time.
     - minor
     - The datasheet asks for at least five clock cycles from start falling to the transmit pulse.
     - The sequencer bench's stop_in_* checks, which time conn and hold after start falls.
   * - B-5
     - Near balance the comparator's latch decided too late at ss -40 C: a ramp of out through its
       threshold gave about six cycles of near-zero packets at 50 MHz, a dead zone of about 1.2 mV,
       and no packet at all at 70 MHz with a 5.7 ns high phase. Its phases passed eight to ten gates
       of about 0.7 ns each, so ph2 began 7 ns after the clock edge.
     - serious
     - Each phase is one gate, the latch is clocked by ph1 inverted with low-threshold cross pairs,
       and the injector's park is a low-threshold device; the latch is drawn as mirrored halves.
     - The comparator's rows cycle_packet_min, cycle_packet_max and cycle_flips
       (benches/comparator_cycles.sp) at 70 MHz with 5.7 ns high and low phases, every corner.
   * - B-6
     - On the oscillator, the co-simulated sequencer reported time reversals, and the wake bench's
       loose truncation tolerance ran the oscillator 6.5 % fast (54.5 against 51.2 MHz at tt).
     - minor
     - The co-simulation keeps time in 10 ps ticks, and the wake bench on the oscillator takes at
       most 0.2 ns steps, within 0.2 % of the oscillator's own bench.
     - The wake bench on the oscillator prints osc_mhz beside the oscillator's own rows.
   * - B-7
     - With the oscillator and the new comparator the mismatch samples were drawn again, and one
       (ss -40 C, sample 2) read a residual offset of 18.1 mV, past the margin budget's 14.35 mV:
       vp was 1.05 mV off when cal fell, from the boost replica's error and the first packets'
       return charge, which the comparator parks on vp.
     - minor
     - The boost stays on 0.16 to 0.41 us past hold's fall (a 10 x 10 um delay gate in place of
       10 x 5 um), chosen from six gate lengths on unchanged draws; the worst is 10.1 mV.
     - The residual_offset row over ten samples a corner, and the wake bench's vp_err_cal_mv.
   * - B-8
     - With osc_en low the oscillator's loop also has an operating point with every node near
       mid-supply, which the solver found in the model bench and the ac bench at ss -40 C: the phase
       currents read 647 uA in Bias at tt against 345 uA.
     - minor
     - The benches that solve an operating point with osc_en low start it from the stopped state
       (.nodeset on the oscillator's stop and b nodes); the oscillator's own bench ramps its supply.
     - The model bench's phase currents in the datasheet's table, and the model rows.


Review of the drawn core (second landing)
-----------------------------------------

The landed design with the OTA, the comparator and CI/CF drawn was read netlist by netlist and run in
40 whole-circuit stress cases by a second reviewer. Each row names what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The OTA's own phase margin in its CI/CF network read 65.08 deg against 65 at ff -40 C.
     - minor
     - Miller capacitor 20 x 20 um to 21 x 21 um: 68.56 deg worst (ff -40 C), with the OTA's bias
       from the drawn bias block.
     - The OTA's analog configuration (signoff/ota.toml).
   * - R4-2
     - Each 5 V transmit pulse drove 5 mA through a 2.85 x 7.6 um high-po body.
     - minor
     - R_pin is two legs of 5.73 x 34 um (994 Ohm at tt, 18 times the body area), about
       0.43 mA/um a leg.
     - The echo bench prints rpin_peak_ma and rpin_energy_nj (4.96 mA and 2.87 nJ at tt).
   * - R4-3
     - The README's schematic column came from an older commit, and the whole-circuit configuration
       was titled "on the schematic".
     - minor
     - The column is dropped; the README names the run of each figure and which blocks are extracted.
     - The README's results table.
   * - R4-4
     - The OTA's and comparator's block benches fed ibias from an ideal 20 uA source.
     - minor
     - Both take their current from the drawn bias block, listed in their configurations.
     - signoff/ota.toml and signoff/comparator.toml.
   * - R4-5
     - make demo rewrote a committed plot.
     - minor
     - The demo writes build/demo; make echo-plot refreshes the committed plot.
     - make demo, then git status on a fresh clone.
   * - R4-6
     - Supply rejection from vdd to out of about 20 dB, through the OTA's pair wells on vdd.
     - serious
     - The pair's well on tail, its NMOS mirror twice as wide and vp about 50 mV higher for the
       pair's drain headroom at ff 85 C; below 1 MHz the precharge's source then set the figure, so
       it is two stacked parts in strong inversion; the macro's vdd ring stays off the precharge's
       vp plates.
     - The project row psrr_vdd (benches/psrr.sp), at least 30 dB from 0.5 to 10 MHz at every
       corner; the vss figure is printed.
   * - R4-7
     - With vref at 0.55 V at ss -40 C the comparator's preamplifier was off and out walked to vss.
     - minor
     - The datasheet states the vref range; rows hold it at its ends.
     - The project rows vref_low_offset and vref_high_offset (0.45 and 0.55 vdd, every corner).
   * - R4-8
     - A 1 V echo held out at a rail for 9.9 us after the burst at ss.
     - minor
     - The recovery against echo amplitude is stated.
     - make overload (Overload recovery), outside CI.
   * - DR2-1
     - With the on-chip clock, the first window after a reset was lost.
     - serious
     - osc_en held by an idle flop until the sequencer is armed.
     - The sequencer bench on the oscillator: idle_after_reset and window_after_reset (start 1 us and
       3 us after the release), osc_en_rule and osc_stop.
   * - DR2-2
     - An untrimmed 40 to 60 MHz oscillator window cannot be met over corners.
     - serious
     - At least 38 MHz everywhere, at most 70 MHz.
     - The oscillator's rows in signoff/osc.toml at every corner and temperature (39.33 to
       67.90 MHz, extracted), and the wake bench on the oscillator: settling_osc and
       residual_offset_osc at every corner.
   * - DR2-3
     - A switch in series with CF adds a pole, about 6 deg at the 20 dB crossover.
     - serious
     - The switches of the units in use add under 1 deg.
     - Not built yet: the phase margin rows of the gain settings.
   * - DR2-4
     - Unused CF units parked at vref raise the noise gain at 20 dB to 12.9.
     - serious
     - Unused units float from Bias on.
     - Not built yet: the noise row at 20 dB against its value before the change.
   * - DR2-5
     - The bias block's own row of 14 to 26 uA failed on the unchanged circuit.
     - serious
     - 11 to 33 uA.
     - signoff/bias.toml: 13.08 uA worst (ss -40 C) to 28.46 uA (ff 85 C), extracted.
   * - DR2-6
     - Counts read while they change.
     - minor
     - Counts and gain registered on leaving Off.
     - The sequencer bench's counts_held check and its windows with the counts changed in each phase,
       on both clocks (the gain setting is not built yet).
   * - DR2-7
     - An 8 ns pulse floor contradicted 60 MHz at 40 % duty.
     - minor
     - One high-phase floor, 5.7 ns.
     - The comparator's cycle rows at 70 MHz with the high phase and then the low phase at 5.7 ns,
       at every corner (ss -40 C included), and the oscillator's osc_high_phase row (at least
       5.7 ns over five stops at every phase).
   * - DR2-8
     - 60 Calibrate cycles do not cover the first error at 26 dB.
     - minor
     - At least 100 cycles at 26 dB.
     - Not built yet: the residual offset row at 26 dB.
   * - R5-1
     - vp settled with a slow tail at ss -40 C: it jumped about 5 mV when hold fell and returned over
       several microseconds, so out drifted 10.5 mV over 100 us of Active and rose through the echo
       burst.
     - serious
     - Two sources, both removed. The filter's gate was 7 mV short when the bypass opened, because the
       PMOS bypass had about 0.2 V of overdrive; a low-threshold NMOS beside it settles the gate within
       Bias. The OTA's turn-on charge and the first packets' reaction landed on vp after hold fell; the
       boost now stays on after hold falls (0.16 to 0.41 us), through a delay in the precharge, short
       enough that the main diode removes the replica's own mismatch error before cal falls, and one
       replica diode finger fewer centres the replica's error over temperature.
     - The project row drift_cold (drift over 100 us at -40 C, tt and ss, at most 25 mV); the wake
       bench's vp_err_cal_mv at every corner; the settling row.
   * - R5-2
     - The burst gain was read peak to peak, which counted out's slope across the burst (20.30 dB at
       ss -40 C against 20.07 dB from the 4 MHz component).
     - minor
     - benches/meas/burst_gain.ctl takes the 4 MHz component over whole cycles (a single-bin DFT) and
       prints the peak-to-peak gain beside it; a window of part cycles gives no figure.
     - The echo rows; tests of the measurement on a drifting output, half the output and part cycles.
   * - R5-3
     - CI took 1,557 s of wall time and 155 CPU-minutes on a clean clone; each wake run on the flat
       macro cost 120 to 190 CPU-s.
     - serious
     - ngspice lowers trtol to 1 beside an XSPICE device; the whole-circuit benches keep its default
       of 7 (set xtrtol) and solve with KLU, which halves their time points and cuts each run about
       2.4 times.
     - The wall time that .ci/run prints; the run times in the design notes.
   * - R5-4
     - Supply rejection had 3.7 dB over its 30 dB row at ff, and 29.0 dB at a corner that CI did not run.
     - minor
     - The row now runs at -40, 27 and 85 C on each corner and reads both ends of the band, which
       the sweep's points had missed (32.8 dB at 10 MHz at ss 27 C); a 1.4 pF bypass from the
       OTA's bias gate to vdd holds the band's least at 33.6 dB. The datasheet gives the curve from
       0.1 MHz.
     - The project row psrr_vdd (nine runs); the tests of benches/meas/band_min.ctl; make
       datasheet-plots.
   * - R5-5
     - The OTA's mirror gave two thirds of the input noise power after it was widened; the noise rose
       to 21.4 uV.
     - minor
     - Each mirror half is degenerated by about 20 Ohm of generic poly. A longer channel left the noise
       as it was, and 50 to 100 Ohm cost supply rejection or the pair's headroom (Design failures).
     - The noise rows and the margin budget's noise line.
   * - R5-6
     - The phase margin row runs on the six extracted blocks without the top's wiring.
     - minor
     - Kept; a cross-check on the extracted macro steps out by 9.4 mV and reads the phase margin of the
       second-order loop with the same overshoot.
     - The project row phase_margin_step (benches/step.sp, at least 60 deg at -40, 27 and 85 C).
   * - DR3-1
     - A converter's array whose top plate resets to vref while it tracks draws its whole step from
       vref's source.
     - serious
     - A replica capacitor reset with the array, and the converter runs only in Active.
     - Not built yet: the converter's rows.
   * - DR3-2
     - Out's kick from an array sampling a 60 ns old sample needs longer than one track to settle.
     - serious
     - Two alternating arrays behind an anti-alias resistor and capacitor.
     - Not built yet: the acquisition row and the loop row with the converter's input.
   * - DR3-3
     - A 14-step array of units would be 8 to 33 pF.
     - serious
     - Large steps of 2 x 2 um units or larger, small steps behind a bridge.
     - Not built yet: the converter's sampled capacitance and ENOB rows.
   * - DR3-4
     - Out's wideband noise folds into the converter's band: about 47 uV at the input.
     - serious
     - An anti-alias pole near 12 MHz and a noise row at the codes.
     - Not built yet: the noise-at-codes row.
   * - DR3-5
     - The weight calibration sampled the live out, and the converter's comparator had no bias after
       reset.
     - serious
     - Calibration only in Off, in a sequencer phase of its own.
     - Not built yet: the sequencer bench's calibration cases.
   * - DR3-6
     - No room for a forced last step, no CPU table for the converter, the drift bench's stopped clock,
       codes against vdd, and a test tone beyond out's swing.
     - minor
     - 50 ns conversion with a flag, a CPU table, sar_en low in the specification's benches, codes per
       volt in the datasheet, the tone within out's swing.
     - Not built yet: the conversion-time row and CI's printed time.
   * - DS-1
     - Datasheet: transmit figures said 50 Ohm (2 Ohm ran); start counted as served only if high at
       rst_n's release (the third edge decides); C0 U^2 / 2 called supply energy (C0 U^2).
     - minor
     - Statements corrected.
     - No test: documents only.
