Design failures
===============

Each note says what failed, why, and what fixed it. The figures come from schematic runs of the
revision of the time (signoff sim at tt, 1.8 V, 27 C unless a note names a corner), except those a
note gives as extracted.

Bias generator did not start
   The first start-up branch had its weak PMOS load gated by bias_en, so the load was off whenever the
   block was enabled and the beta multiplier stayed at zero current at every corner. The load is now
   gated by the inverted enable; the reference comes up within 25 ns.

Bias mirror without headroom
   With 8/2 um PMOS and 4/2 um NMOS the loop ran 37 uA with a PMOS gate 0.25 V above ground, leaving
   no headroom at 1.62 V. Shorter, wider devices (16/1 and 8/1 um) and a 10 um high-po resistor give
   20 uA at tt and 16.5 uA at ss -40 C with the PMOS gate at 0.35 V there.

Sequencer bits misplaced in co-simulation
   A 35-bit input port of the co-simulated wrapper came out of Icarus's d_cosim bridge with its top
   three bits moved into the low end of the vector, so the sequencer never saw start. The wrapper now
   takes clk, rst_n and start in a 3-bit port and the counts in a 32-bit port.

Precharge device beyond the model's width
   A single 1440 um low-threshold NMOS gave "could not find a valid modelname", because the model
   stops at 1000 um of width. The boost diode is split into three devices.

Precharge boost drew charge from vp when cut
   Cutting the boost diode at its source let that node pull charge from vp, a 3.3 mV dip when hold
   fell. The replica is now cut on its own side and joined to vp through a separate switch.

Precharge boost drained vp for a nanosecond
   The cut and the vp switch opened together, so the replica drained vp for about 1 ns (-1.1 mV). The
   cut is delayed by about 1 ns through two long-channel inverters.

Precharge mirror in another model bin
   PMOS narrower than 7 um fall into another model bin, which gave a 12 % mirror ratio error at ss and
   put vp 3.5 mV lower in Bias than in Active. Every mirror device is now 7 um or wider, built from
   identical units.

Precharge off current from short PMOS
   A minimum-length PMOS leaks about 50 nA per um at ff 85 C, which put the off current at 0.099 uA.
   Those devices are now 0.5 um long, for 0.01 uA.

Precharge noise at 20 uA in the diode
   With 10 to 20 uA in the diode, the vp noise at ff 85 C reached 7.2 uV of its 8 uV share, because
   the diode's noise extends above the decoupling pole. A 4:1 mirror now gives the diode 5 uA.

Precharge settling with long mirrors
   With 2 um mirrors the ibias node came up slowly and vp took 0.79 us to settle at ss -40 C. 1 um
   mirrors settle in 0.68 us.

OTA pair in triode at ff 85 C
   With the pair's wells tied to the tail, vp at 0.35 to 0.38 V put the pair into triode at ff 85 C,
   for 15 dB of gain and 42 MHz of GBW. The wells now go to vdd, so body effect raises Vsg where vdd is
   high and vp low. This also cut the wake step at out from -116 mV to -13 mV.

OTA mirror noise
   The weak-inversion mirror load carried 2.2 times the pair's noise power, for 26 uV at ss 85 C
   against the OTA's 24 uV share. The tail went from 400 to 560 uA, the pair from 300 to 400 um and the
   mirror from 0.5 to 1 um long, and the second stage from 500 to 400 uA to hold the total under 1 mA.

OTA nulling resistor off at low supply
   An NMOS nulling resistor gated by vdd turned off at ss 1.62 V, because its source sits at 0.6 to
   0.8 V. It is now a low-threshold PMOS gated by vss in its own well.

OTA swing at ff 85 C
   The driver came near triode at out = 0.3 V and lost 1.3 dB of gain at 4 MHz. A wider driver and a
   matching mirror leave 0.18 dB.

OTA low-threshold mirrors
   Low-threshold current mirrors raised the ibias node, but moved the mirror ratios by 5 to 6 % and
   cost 0.6 dB at the top of the swing at ff. They were taken back out.

Comparator preamplifier starved
   A PMOS bias switch with its gate at 0 V hardly conducted, because a 1 um pfet_01v8 has a threshold
   near 1 V, so the preamplifier ran on 0.5 uA and decided the last packet wrongly. It is now an NMOS
   switch behind a low-threshold diode.

Comparator clock gate dead at ss
   The first gating latch used PMOS stacks against a weak keeper. At ss 1.62 V -40 C its output reached
   only 0.57 V and no gated clock came out. It is now a static transmission-gate latch.

Comparator off current at ff 85 C
   0.15 um logic PMOS leak about 50 nA each at ff 85 C, for 0.65 uA in Off. The logic PMOS are now
   0.25 um long, for 7 nA.

Comparator offset
   Short latch cross pairs and 1 um2 inputs behind a preamplifier gain of 6.6 gave 2.8 mV of offset
   sigma. A larger pair, 40 kOhm loads and larger latch devices give about 1.1 mV.

Comparator pumped charge from vdd
   The gate with clk on its upper device pulled about 0.5 fC a cycle from vdd. The clk device now sits
   at vss.

Noise figure lost at ff -40 C
   The first noise bench took the square root of each term, and at ff_1v98_85C -40 C the kit gave the
   fully-on g5v0d10v5 switch a negative noise power, so its term and the input noise came out as nan
   and the row had no value. The bench now keeps noise as power (sqrnoise), subtracts the switch's
   signed term and adds 4kT Ron. A test case at ff -40 C with a negative switch term covers it.

Noise bench read a plot that did not exist
   The noise bench selected the plot noise2 after .noise, but in that deck no plot had that name, so
   ngspice reported an error at every corner and the runs were void. The integrated plot is the current
   one right after .noise, and the bench now reads it there without naming it.

Stretch noise row missed
   The input noise at 85 C reaches 24.0 to 25.4 uV on the fast and slow corners, against the 22 uV
   stretch goal. The OTA's pair and mirror carry most of it. The precharge filter and the higher OTA
   currents described below later met it.

OTA layout tap rings and gate pads
   The first drawing of the OTA failed both DRC decks (22 places in KLayout's). Where a vertical tap strip crossed a
   horizontal one, the two contact arrays came closer than 0.17 um (licon) and 0.19 um (mcon), and the
   unused gate pads of the single-finger and nulling devices were under the 0.083 um2 metal1 area. The
   ring sides now carry contacts only between the strips, and every gate pad row has its metal1 bar.

OTA phase margin lost to the drawn stage1
   After extraction the loop phase margin was 64.7 deg at ff_1v98_85C and -40 C, 0.6 deg below the
   schematic. The cause was 174 fF of wiring on stage1, mostly the metal1 of the pair and mirror drain
   strips beside their source strips and long stage1 tracks to the right-hand columns. The mirror and
   driver rows now sit next to the columns, the nulling device sits under them, the drain strips carry
   metal1 only up to their vias and the signal tracks are narrower. Stage1 carries 137 fF and the margin
   is 65.1 deg at that corner.

Loop overcompensated
   With a 2.6 pF Miller capacitor the phase margin was 83 to 94 deg and the gain at 4 MHz sat 0.4 to
   0.8 dB under 20 dB. A 0.85 pF capacitor and CI of 52 units in place of 50 put the gain at 20.0 to
   20.1 dB with at least 68 deg of margin on the schematic.

Bias noise through the precharge source
   The bias generator's diode reached vp through the precharge source's gate and gave a quarter of
   the input noise power at 85 C. A low-pass filter on that gate, bypassed while hold is high,
   removed most of it.

OTA mirror pushed into triode by a longer channel
   A 2 um mirror in place of 1 um, to lower its gm, raised its Vgs above the driver's, so the mirror
   half on stage1 fell into triode at 85 C and the input noise rose to 39 to 93 uV. The mirror was
   left as it was, and the tail and second stage currents were raised together instead.

Pin still charged when a window starts
   A window started 1 us after the transmitter released a ringing disc began Calibrate with 0.55 V
   on the pin, which then relaxed through the calibration. A g5v0d10v5 switch now holds the pin at
   vss while bias_en is high and conn is low; the pin is within 1.3 mV of vss when it is connected.

Bias bench passed a dead generator
   With the start-up load gated by the wrong polarity the reference never started, yet its current
   settled at once on nothing and the bench printed a start time of -0.0005 us. The bench now counts
   a final current under half the design value as no start within the window.

Drift figure taken for a missing prefix
   With the clock stopped in Active the drift fell to 0.13 mV, and signoff read a figure under one
   percent of its 25 mV limit as printed without its prefix. The bench lists drift_mv as printed.

Comparator packets unequal once drawn
   In the first drawn comparator the gate column of the park switch ran beside the column of the
   injector's top plate (0.67 fF from ph1), and ph1 and ph2 crossed the whole cell (54 and 66 fF).
   Each cycle ph1 pulled about 1 fC out of inn, so the extracted down step fell to 5.85 mV and the up
   step rose to 7.62 mV at ss_1v62_m40C. The park switch now has its gate column beside vp, the phase
   logic sits next to the injector, and the phase tracks lie low in the channel, for 8.02 and 7.77 mV.

Comparator MIM via stacks too close
   The first via stacks on the packet capacitors' plates sat 0.7 um above the metal3 bottom plate,
   against the 1.2 um that metal3 must keep from a MIM bottom plate (capm.2b) and the 1.34 um from
   the capacitor (capm.11). They now sit 1.5 um above it.

Comparator packet high at ff with high capacitors
   At ff 1.98 V 85 C with high resistors and capacitors the extracted packet stepped out by 10.60 mV
   down and 10.81 mV up, against 10.4 mV: the 2 um MIM is the kit's smallest, and its wiring added
   1.23 and 0.91 fF to the bottom plates. With those two wiring capacitances taken out of the
   extracted netlist the crossing still gave 10.01 mV up, so no wiring change alone could bring it to
   10 mV, and none was drawn. Each packet MIM is now in series with a larger MIM whose middle node is
   parked at the plate's rest level. With a 12 x 4 um MIM parked by ph1, the middle node floated while
   its plate returned and dragged the injector below vss, so the down step lost charge (9.45 mV down
   and 9.96 mV up at the crossing). Parked from ph1x and ph1y, which come ahead of ph1, it gave 9.71 and
   9.69 mV, and a 10 x 4 um MIM centres the step between the limits: 9.44 and 9.46 mV.

Comparator packet short of settling at ss -40 C
   With the divided packet the injector's top plate had not settled onto inn by the end of ph2 at
   ss_1v62_m40C, because the standard NMOS switch has about 0.15 V of overdrive near 0.6 V there, so
   the down step read 6.96 mV and the up step 7.46 mV. A low-threshold switch of the same size
   settles it: 7.70 and 7.48 mV, and 9.41 and 9.47 mV at the crossing above.

Precharge filter too short, then too slow to settle
   The first filter took a 175 um high-po resistor for 1 MOhm, but high-po is about 0.3 kOhm a square,
   so the corner sat near 200 kHz and the bias kept 19 % of the noise at ff 85 C. With 525 um and
   10 pF the corner is near 30 kHz, but a 1 um bypass switch left the filter short of its final value
   at the end of Bias, and vp wandered with the filter's 4 us time constant into Active. That wander
   read as 0.1 dB of extra burst gain at ss -40 C. A 2 um bypass settles it within Bias.

Model gain 6 dB high
   The first model's trapezoidal step took the state's derivative from a buffer that the source terms
   of the next step had just overwritten, so the model gave 26.6 dB where its own equations give
   20.1 dB, and its output sat 320 mV below vref. The step now applies matrices built once for each
   switch state from the equations, and a test holds the model to a nodal solution of the same
   equations within 0.02 dB.

Model bench lost its figures between analyses
   In the model bench's decks, figures computed after one analysis and printed after the next were
   not found, because ngspice binds a vector made by let to the plot that was current, and every
   analysis starts a new plot; a noise plot named by number was missing for the same reason. Each
   figure is now printed at once, values that later analyses need are kept as variables with set, and
   the noise density is written from setplot previous.

Model too slow for the long records
   Stepping the five states with loops over real arrays ran about 18,000 steps a second in Icarus,
   so 100 windows would have taken over five minutes. The matrix product is written out, for about
   100,000 steps a second without noise.

Sequencer restarted after a reset with start held high
   The sequencer bench found that start held high through rst_n began a new window four to five
   cycles after the release, because the start synchroniser cleared to 0 and so rearmed the request.
   It now clears to 1, so a new window needs start seen low first; the bench checks it after a reset
   in each phase.

Phase ran on when its count was lowered
   The bench also found that lowering bias_cycles below the running count during Bias let Bias run
   until the 16-bit counter wrapped (65,586 cycles). Each phase now ends once its count reaches the
   length or passes it. The counts have since been registered in Off, so a count written during a
   window no longer reaches it; the check counts_held covers that.

Model drifted after a clipping echo
   Once the model's swing came from the OTA's gain (0.11 to 1.49 V at ss_1v62_m40C) rather than the
   rails, the 80 mV echo of the window record clipped out, and out then read 42 mV from its level
   before the echo (tt) for the rest of Active. The clip set the output state back without the
   charge that CF carries to inn, so inn's charge changed. The clip now moves inn by cf/(cp + cf)
   of the cut and saturates the first stage too; a test with a 150 mV echo holds out within 0.5 mV
   of its level before the echo.

Supply rejection of 19 dB through the OTA's pair wells (first attempt)
   The new supply rejection bench gave 19.1 dB from vdd to out at tt with the OTA, comparator and
   CI/CF extracted. Driving each block's vdd alone showed the OTA as the path (19.5 dB alone), then the
   precharge below 1 MHz (29 dB at 0.5 MHz). With the pair's well on tail and the precharge's mirror
   at L = 2 um, the schematic gave 33.6, 35.4 and 25.8 dB at tt, ss and ff, but the pair left
   saturation at ff 85 C (0.18 V across it against 0.21 V) and the gain at 4 MHz fell to 19.40 dB.

Supply rejection with a standard-threshold pair (second attempt)
   A standard-threshold pair on a tail well gave 32.7 dB at ff and 31.2 dB at tt, but at ss -40 C the
   tail source ran out of headroom: 6.4 dB, a bandwidth of 23.7 MHz and 23.6 uV of noise. Dropped.

Supply rejection with a wider mirror and a raised vp (third attempt, kept)
   The low-threshold pair on its tail well with the NMOS mirror doubled to 224 um, and vp raised by
   about 50 mV so that the pair stays saturated at ff 85 C, passed on the schematic (37 to 38 dB with
   the precharge's mirror at L = 2 um). A 5 pF gate capacitor on the bias block's ng node and an RC
   filter on the OTA's current-mirror gates were tried on the schematic as well: 29.1 and 28.2 dB at
   ff, neither enough alone. The precharge's part then went through the notes below.

OTA mirror open after widening its fingers
   Drawn with 16 um fingers, the mirror's drains kept their metal1 only on the lower part of each
   finger, and half of the drain vias landed on bare diffusion: LVS found nine low-threshold NMOS
   devices in place of three. The drain tracks now run 5.0 and 6.05 um below the row's centre.

Miller capacitor over its own via
   Growing the Miller capacitor from 20 to 21 um put the out via2 under the capm plate (capm.8 in
   Magic's rules). The via and its metal2 moved 1 um right.

Finger merge stopped at a scale suffix
   Magic wrote a perimeter of 1.25708k um for the OTA's tail well, and scripts/merge_fingers.py
   refused it. It now reads SPICE scale suffixes, with a test.

Noise bench lost its switch with the isolation block drawn
   The noise bench named the pass switch xmpass, which Magic's extraction renumbers, so every noise
   run gave no figure. The switch's kit terms are now found by their model in the post script,
   which also serves the flat extracted macro.

Isolation layout: generator placement, clamp pads and R_pin's name
   The first isolation script moved devices in lambda units while it read internal ones, placing
   them twice as far apart; the script now works in internal units. The two-finger clamp at
   L = 0.15 um put every other gate pad below its diffusion, which shorted connb to vss; it is drawn
   as two one-finger devices. Magic extracts the 5.73 um high-po body as res_high_po_5p73, so the
   schematic uses that name.

Bias layout: resistor width and the start-up fault
   The kit draws high-po resistors only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, so Rs became
   1.41 x 14.3 um, the same within 1 % at tt. The planted start-up fault changed only the schematic,
   so the stale extraction kept passing the row; the patch now changes the layout too and rebuilds.

Precharge boost error hidden by capacitance-only extraction
   With capacitance-only extraction the first precharge layout held vp within 0.03 to 0.15 mV when
   hold fell, while an RC extraction of the same layout gave 13.3 to 30.9 mV: the boost switch took
   vbst from the wiring that carries the replica's 0.3 mA (about 75 Ohm). A separate sense track from
   the switch to the replica diodes' drain strap, and 1 um straps, brought the RC figure to 0.24 to
   0.34 mV (one RC run of that layout).

Precharge replica diodes and stale layouts
   Two replica diodes' sources were left open, because the only via2 into the vss plate was searched
   on drain-strip positions; the search now takes any point of the gap clear of the source vias.
   Far-side gate pads of short gates missed metal1's least area and are joined by a bar. A Tcl error
   once left an old GDS in place, which was then signed off: the script deletes its GDS first, and
   make deletes it and searches Magic's log for errors.

Precharge source at L = 2 um did not fit, or did not boost
   With the mirror at L = 2 um the 96-finger replica source no longer fitted under the capacitors.
   Cut to 48 fingers (a 24-fold replica), its own row held (3.5 mV at ss -40 C), but in the whole
   circuit vp was 40 mV short when hold fell at ss -40 C and the residual offset reached 479 mV: the
   block bench's 1 um preset switch draws less than the comparator's. 48 fingers of 8 um fell in
   another model bin than the mirror's 4 um fingers (vp 4.6 to 9.7 mV off), and a replica at L = 1 um
   against a mirror at L = 2 um overshot by 9 mV at tt.

Half-current precharge left vp moving after Calibrate
   A main source of one finger (half the current) halved its drain conductance but also the diode's
   gm: vp was still 1 to 2.7 mV from its final value when cal fell at ss -40 C, which out carries
   twelve times, so the residual offset reached 33 mV in a mismatch sample and the drift 11.7 mV.
   The source is now two stacked parts with one gate at full current. Five fingers over five fell
   8 to 11 mV short of the replica at 4 um and 4 to 5 mV at 1 um; four over six is within 2 mV.

Precharge gate moved by its own wiring
   Extracted, vdd rejection read 29.2 dB at ff against 33.3 dB on the schematic. The source's gate
   net has 60 to 90 fF to the vss plate above its tracks, against the filter's gate capacitors to
   vdd, so it did not follow vdd exactly; moving that capacitance to vdd in a trial netlist gave
   34.0 dB. Larger gate capacitors helped little, because their own poly edges add capacitance to
   vss with their size (18 pF: 28.4 dB, 31 pF: 29.4 dB at ff on the macro), and 62 pF could no longer
   be charged within Bias. The mirror's fingers are now 1 um x 1 um, in strong inversion, which cuts
   the source's gm about five times: 33.7 to 35.2 dB on the extracted macro.

Macro top: first placement left unrouted
   A first pass at the top spent its time reading the blocks' port geometry and drew only the
   placement and the supply ring. Its first abstract had its origin 0.5 um off, because the ring
   started at 0.5 um; metal5's 1.6 um least width and spacing then moved the ring.

Macro top: CF plates cut off from out
   The top's out via went down at x 196, but the CI/CF array's out bus spans only its CF columns
   (x 96 to 137), so LVS found the five CF bottom plates open. out now leaves the bus at its right
   end and runs on metal5 to the right margin.

Macro top: estimated wire loads in the schematic
   LVS of the macro refused the top schematic's estimated wire capacitors, which are ideal elements;
   they are gone, since the extraction now gives those wires.

Macro top: spacing, extraction and moving ports
   A comparator vss strap came 0.28 um from a vdd via on metal4 and was shortened by 0.07 um.
   make extract could not extract the macro from signoff/bocrx.toml, which names the file being
   built as its extraction; the macro is extracted from signoff/macro.toml. The precharge's ports
   moved between its revisions, so the top reads their places from the precharge's labels.

Echo gain near its limit during a precharge revision
   With the half-current precharge of one revision, vp was still rising 24 mV after hold fell at
   ss -40 C and out drifted through the burst: the macro's echo gain read 21.47 dB against 21.5. The
   stacked full-current source settles vp within Calibrate again.

vdd ring over the precharge's plates
   On the first assembled macro out rejected vdd by only 27 dB at ff, although the blocks alone gave
   31 dB: the vdd ring's metal5 sides ran over the precharge's metal4 top plates, which are vp, and
   the extraction put 154 fF between vdd and vp. vdd's ring now stops below the precharge, which
   takes vdd from below; 9 fF remain.

Echo gain read high at ss -40 C
   On the extracted macro the echo burst gain read 20.30 dB at ss -40 C against 20.00 to 20.08 dB
   before, which missed the margin budget. Out rose about 1.6 mV/us through the burst window, and the
   burst gain was taken from peak to peak. A filter resistor of 80 kOhm in place of 0.5 MOhm, tried on
   the schematic, cost 6 dB of supply rejection and was not taken. The rise was vp's slow tail (the
   two notes below): with it removed, and the burst gain taken from the 4 MHz component over whole
   cycles with the peak-to-peak gain printed beside it, the echo rows read within the budget.

Precharge gate short of its value when Bias ended
   At ss -40 C on the extracted macro vp jumped 5 mV when hold fell, came back below its final value
   and then crept up over tens of microseconds, so out drifted 10.5 mV in 100 us of Active and rose
   through the echo burst. Probing the macro's nets showed two causes. The filter's gate was 7 mV
   above the diode's when the bypass opened: the 2 um PMOS bypass had about 0.2 V of overdrive at
   ibias's 0.78 V there (about 20 kOhm), so the 12.5 pF settled with 0.3 us after slewing from vdd,
   and the rest crept in through the 0.5 MOhm filter in Active. A 4 um low-threshold NMOS beside it,
   gated by boost, settles the gate within 0.1 mV before hold falls.

Precharge vp kicked by the OTA and the first packets (three attempts)
   With the bypass mended, vp was still 0.77 mV from its final value when cal fell at ss -40 C,
   because the OTA's pair put about 3.4 mV on vp as its tail rose with amp_en, and each packet of the
   first run of Calibrate took its charge back out of vp when the injector was parked there (about
   2 mV over 16 packets). The main diode returns vp with about 0.9 us alone. The boost now stays on
   after hold falls through a delay in the precharge: 0.22 us (a 0.42 x 8 um PMOS on a 10 x 5 um gate)
   left 0.3 mV at ss -40 C; 0.42 us (10 x 10 um) left 0.02 mV there, but at 85 C the replica's own
   error, 1.9 mV low, now had less of Calibrate to decay in, and vp was 0.52 mV off with vref at 0.45
   vdd at ss 85 C. With one replica diode finger fewer (47 of 48) the replica's error spans -0.8 to
   +1.3 mV over the corners at -40 and 85 C, and vp is within 0.38 mV of its final value when cal
   falls at every corner at -40, 27 and 85 C (wake bench, extracted macro). The drift at -40 C fell to
   0.001 mV at ss and 0.34 mV at tt. Over mismatch samples the replica's error reaches 3.4 mV, and vp
   is then up to 0.63 mV off when cal falls at ss -40 C (sample 2); the residual offset there is
   12.4 mV. The delay's first drawing put its PMOS at the end of the row, which widened the macro by
   1.2 um; a 6 um channel on a 10 x 13 um gate gives the same delay within the old width.

Wake runs slowed by ngspice's trtol beside XSPICE
   ngspice sets trtol to 1 whenever an XSPICE device is present, here the co-simulated sequencer, so
   the whole-circuit benches took twice the time points of a plain analog run. With trtol at its
   default of 7 (set xtrtol) and the KLU solver, a wake run at ss -40 C took 21 CPU-s in place of 51,
   and its figures agreed with a reltol of 1e-4 as closely as the trtol 1 run's (vp when cal fell
   0.11 against 0.12 mV; trtol 1 gave 0.30 mV; a discrete last packet decides the residual offset).

Step overshoot read from the disc's ring
   The first small-step bench on the extracted macro read an overshoot of 0.007 to 0.02 % at every
   corner where the loop's margin is above 76 deg, a second-order margin of about 74.7 deg. The
   waveform had no loop overshoot there: the edge's jump on inn rings the disc at about 4.4 MHz
   through CI, and out carries that ring times CI/CF, 2 to 4 uV, crossing beyond its final value
   100 to 200 ns after the edge, inside the 130 ns peak window. The peak is now sought over the
   100 ns after each edge, the final value is the mean over the next 250 ns, about one period of the
   ring, and an overshoot under 0.05 % of the step, the ring's size, reads as a margin of at least
   74.3 deg.

OTA mirror noise after its widening (three attempts)
   On the extracted macro the OTA's NMOS mirror gave two thirds of the input noise power at ss 85 C
   (21.4 uV), the input pair a quarter. The attempts were made on the macro's flat netlist, its mirror
   edited in place. A 2 um channel left the noise at 21.4 uV, because the mirror runs in weak
   inversion, where gm is set by the current alone, and cost 5 deg of step-implied phase margin at ff
   -40 C. Source degeneration of 100 Ohm gave 19.0 uV but put the pair in triode at ff 85 C (18.9 dB,
   19 MHz), and with vp raised by 40 mV still 19.5 dB and 28 MHz. 50 Ohm gave 19.9 uV with the gain
   and margin intact, but the drawn version rejected vdd by only 30.7 dB: the lower mirror pole let the
   tail's supply ripple through at 10 MHz. About 20 Ohm (generic poly, 4 um x 1.65 um, a resistor a
   half) keeps 33.4 dB and gives 20.5 uV. The mirror's halves now have their own sources, so the row is
   drawn as two 14-finger devices, diode half left of output half, in place of the interdigitated 28.

Supply rejection read between the sweep's points
   The supply rejection row took meas's least value over 0.5 to 10 MHz, which uses only the sweep's
   points inside the band. ngspice's decade sweep of 20 points from 100 kHz puts its points at
   9.03 and 10.13 MHz, so the band's upper end was never read, and at ss 27 C, where the rejection
   falls towards 10 MHz, the row read 33.4 dB against 32.8 dB at 10 MHz itself: 2.8 dB to spare
   where 3 dB were asked. ``benches/meas/band_min.ctl`` now takes both ends of the band, interpolated,
   beside the points inside it, with tests of a response whose least value lies at either end or
   inside. Probing the extracted macro at ss 27 C showed the OTA's bias gate (ibias) moving by a
   tenth of the ripple against vdd at 10 MHz, where its 2 pF of gate load, partly towards nodes that
   do not follow vdd, outweighs the diode's gm; out carried the resulting current of the tail and the
   second stage. A 1.4 pF low-threshold PMOS from ibias to vdd, drawn below the Miller capacitor in
   a well of its own, raised the rejection at 10 MHz to 34.4 dB there; the least over the band at
   every corner and temperature is now 33.6 dB, at 0.5 MHz at ff -40 C, where vp sets it.

vp off when cal fell in a mismatch sample (three attempts)
   With the bias gate's bypass added to the OTA, the mismatch samples drew new values, and in
   ss -40 C sample 6 vp was 0.90 mV from its final value when cal fell; out then moved 17 mV in
   Active and the residual offset read 19.1 mV, beyond the margin budget's 14.35 mV. vp sat 3.3 mV
   off at the end of the boost, the boost replica's own error over mismatch, and the main diode
   returned it with a time constant of 1.1 to 1.5 us. The attempts were made on the macro's flat
   netlist, edited in place. The main diode at 20 x 2 um, four times the area at the same W/L, gave
   a 25 mV error from the replica's 1 um channel; with the replica at 2 um as well, vp was still
   0.71 mV off in sample 6. A shorter hold-fall delay gives the main diode more of Calibrate: over the
   39 wake runs the gate capacitor's 13, 9, 7, 5 and 3 um lengths gave a worst residual offset of
   19.1, 18.2, 14.2, 14.0 and (over four runs) 17.4 mV, 3 um leaving too much of the OTA's turn-on
   charge. 5 um was drawn: the boost now stays on 0.09 to 0.23 us after hold falls, vp is within
   0.62 mV when cal falls over the samples and 0.32 mV at the three corners, and the worst residual
   offset is 9.7 mV (wake bench, extracted macro).

Sequencer flops never reset on the oscillator
   The first bench run on the internal clock saw osc_en and every control unknown after rst_n rose.
   The bench declared rst_n low at time 0, which is no falling edge, and with the oscillator stopped
   no clock edge ran the asynchronous reset either, so idle stayed unknown and osc_en with it. On the
   bench clock the first edge under reset had hidden this. The bench now drives rst_n low from its
   unknown start, as a reset driver does and as the reset test already did.

Window judged before Off on the oscillator
   With no gap after a window, the bench judged a window that start had cut just after a rising edge
   before its release row was logged, and the next window began on that row. The bench now waits five
   falling edges after start falls, which reach Off in every case, before the gap.

Oscillator held at its threshold
   The first oscillator drove the timing resistor from the threshold gate's own output, so the
   resistor biased that gate at its switching point, and the larger kick gate, with another
   threshold, saw a steady high input. With no gain around the loop the timing node settled at
   0.82 V at ss and the block never oscillated. The resistor now has a driver of its own after two
   gain stages, which swings from rail to rail.

Oscillator period stretched by a slow threshold gate
   With standard-threshold devices in the gate that senses the timing node, its output lagged the
   slow ramp by about 1.5 ns at ss -40 C and 1.62 V, where both devices barely conduct at the
   switching point. The period there grew to 1.83 timing constants against 1.55 at ff, and the
   frequency spread over corners and temperatures reached 1.81 to 1 and more, against the 1.84 that
   38 to 70 MHz allows. Low-threshold devices, a lightly loaded gain stage and a resistor driver switched
   beside the kick driver, not after it, brought the spread to 1.70 in schematic runs.

Oscillator drift with one long resistor
   A timing resistor of one high-po strip moved 5.8 % from -40 to 85 C. Twelve 0.6 um segments put
   46 % of the resistance in the kit's heads, which have no temperature coefficient, and the drift
   fell to 3.4 %.

Oscillator current in the threshold gate
   The timing node crosses the threshold gate's switching point slowly, and an 8/2 um low-threshold
   gate conducted through most of each ramp: 138 uA at tt against 150 uA. At 4/1 um the block draws
   100 uA in schematic runs (120 uA extracted, after the centring below) for 0.7 % more spread.

Oscillator off current from short PMOS
   With 0.15 um logic PMOS the stopped oscillator drew 96 nA at ff 27 C against 10 nA: 25 um of
   PMOS sit off with vdd across them, at about 5 nA per um. At 0.18 um they leak about 0.04 nA per
   um, and the block draws 1.6 nA.

Oscillator bench started on a metastable operating point
   ngspice's operating point put the oscillator on its unstable equilibrium (timing node at 1.0 V,
   stop at 0.7 V), so the first enable started from a state that later enables never saw, and at
   ff 85 C a stop meant for 0.5 ns after a rising edge came 0.25 ns before it. The bench now ramps
   the supply with osc_en low, so the stop latch powers up stopped, and every enable repeats the
   first one's edges within 10 ps.

Oscillator stop counted a full pulse as a late one
   A stop at a random phase fell as clk_osc was rising, 0.87 V of 1.98 V. The stop check read the
   clock at the enable's edge, found it low and counted the full high phase that followed as a pulse
   after the stop. The check now reads the clock 1 ns after the enable falls, lets the phase in
   progress finish, and only then requires the clock to stay low.

Oscillator layout: short resistors, MIM spacing and a lost via
   Magic's rules flag the kit's 0.5 um high-po resistor as narrower than 0.35 um (P+poly.1a), an
   artefact of the generator at that length; the segments are 0.6 um. The metal4 island that takes
   the top plates down lay 0.8 um from each capacitor's dielectric, against 1.34 um (cap2m.11), so
   the gap between the units is 3.6 um. A via3 painted under the vias of a plate's metal5 strip was
   not written to the GDS, which left Cg's bottom plate open in LVS; the bottom plate vias now sit
   between the dielectric and the strip.

Oscillator slowed by its drawn wiring
   The schematic's estimated wire loads put 5 fF on the timing node; the extracted block has about
   35 fF there, 14 fF of it towards b, so it ran at 33.7 to 58.0 MHz. Twelve resistor segments in
   place of fourteen and 11.85 um capacitors in place of 12 um centre it at 39.3 to 67.9 MHz.

Comparator too slow for a 70 MHz clock
   With the high phase at 5.7 ns (70 MHz, 40 %) the extracted comparator moved no packet at all at
   ss_1v62_m40C, and at tt_1v80_27C the least packet of a ramp through its threshold was 1.63 mV. Eight
   gates stood between clk and ph2 and two more before the latch's clock, each 0.5 to 0.8 ns there,
   because the phase and driver nets ran 50 to 100 um across the cell (30 to 50 fF each), so ph2 rose
   7 ns after clk and closed before the plate had moved. Near balance the latch also stalled: at ss
   -40 C its standard cross pairs left both outputs near 0.7 V, below threshold on both sides, for
   over 5 ns, which gave a 1.2 mV dead zone even at 50 MHz. The phases are now one gate each, ph1 from
   clk and q, ph2 from ph1 and gclkb, the latch is clocked by ph1 inverted, and its cross pairs are
   low-threshold devices. ph2 rises 1.0 ns after clk and the up plate has moved 2.6 ns after it at
   ss -40 C. The phase, driver and latch devices now sit between the injector and the preamplifier,
   each NMOS facing its PMOS, which brings the fast nets to 4 to 27 fF. At a 5.7 ns low phase the
   injector's park, a standard device with 0.15 V of overdrive, took about 2 ns to bring injtop back
   to vp after the plates returned and cost 15 to 20 % of the down packets; it is now a low-threshold
   device like the injector.

Comparator offset and packet balance from the redrawn layout
   The first compact drawing moved the threshold by 3.2 mV at tt_1v80_27C and beyond the ramp's 4 mV
   at ss_1v62_m40C: ck's track lay beside sa_o1's and not sa_o2's (4.2 against 1.2 fF), and the
   latch's devices all had their gate columns on one side. The latch is now drawn as two mirrored
   halves with the tail split between its ends, each pair of its nets has columns of one height and
   tracks of one length, and its rows are mirrored about a row that carries no net there. The
   threshold now sits within 0.2 mV of vref at the three corners. With cal's track two rows from
   pa_ref's, cal falling up to 1 ns after a rising edge moved pa_ref against pa_out by up to 80 mV and
   turned the last decision round 0.9 mV from balance at ss_1v62_m40C and ff_1v98_85C; pa_out and
   pa_ref now lie between ibias and en, both steady then. ph1's gate column beside injtop (0.7 fF)
   took charge out of inn on every cycle, and the up packets read 13 % below the down ones; injtop's
   columns now stand between vp and inn. clk's columns beside the clock stacks' middle nodes (4 fF
   each) kicked them below vss on every falling edge, which drew 1 fC a cycle from vdd, or 78 nA at
   ff 85 C with a running clock in Off; clk's columns now face steady nets, and the cell draws
   6.5 nA there, as with the clock stopped.

Oscillator fast in the wake bench
   The first wake run on the macro's own oscillator read 54.5 MHz at tt against the oscillator
   bench's 51.2 MHz, and the co-simulated sequencer reported about twenty time reversals. With an
   XSPICE device present the whole-circuit benches keep ngspice's loose truncation tolerance
   (xtrtol 7), which a 5 ns largest step let shorten the RC ramp; with trtol 1 or reltol 1e-4 the
   period was right again but the run took twice as long. When ngspice retracts a step after an
   oscillator edge has reached the logic, the logic stands a few ps ahead, and the co-simulation
   reports any retraction larger than its 1 ps tick. The wake bench on the oscillator now takes at
   most 0.2 ns steps (51.11 MHz at tt, 33 s for 2.6 us against 53 s with trtol 1), and the
   co-simulation keeps time in 10 ps ticks; the logic has no delays of its own to lose.

Oscillator on its mid-supply operating point
   With the oscillator in the macro, the model bench's phase currents rose at every corner: Bias
   from 345 to 647 uA and Calibrate from 1.47 to 1.78 mA at tt, Active to 2.99 mA at ff. Those
   currents come from operating points after the bench alters the controls, and with osc_en low the
   oscillator's loop has, besides its stopped state, an unstable solution with every node near
   mid-supply, where its gates conduct together; the solver landed on it there, and in the ac
   bench's first operating point at ss -40 C. A transient never leaves it, for nothing disturbs it.
   The benches that solve an operating point with osc_en low now start it from the stopped state
   (.nodeset on the oscillator's stop and b nodes); the phase currents are back at 345 uA and
   1.47 mA at tt. On the chip the supply's rise settles the latch stopped, as the oscillator's own
   bench shows with its ramped supply.

Residual offset past its margin budget on new mismatch samples
   Adding the oscillator and the new comparator changed the extracted device list, so every mismatch
   sample was drawn again. On the new samples the residual offset row's worst was 18.07 mV
   (ss_1v62_m40C, sample 2, on the 50 MHz bench clock) against 9.7 mV before, within the row's 40 mV
   but past the margin budget's 14.35 mV. That sample's vp was 1.05 mV from its final value when cal
   fell (0.62 mV was the worst before), and out follows vp by the noise gain, about 11. Two errors
   add there. The boost replica's own error (2.0 mV sigma over 30 samples of the precharge's
   schematic at ss -40 C; 1.0 mV with a main diode of 16 times the area, so the main diode's 10 um2
   sets most of it) is +2.5 mV in samples 2 and 9. And the comparator parks its injector on vp,
   so every packet's plate returns its charge to vp: the first packets of Calibrate, all of one sign,
   move vp by about 2 mV, and while vp settles back, out follows it and the packets that follow out
   return charge against the settling, so the main diode's time constant reads about 1.5 us at
   ss -40 C in the wake bench against 1.0 us in the precharge's own bench. A longer boost takes up
   more of the first packets; the rest of Calibrate is then shorter for the replica's error. With
   the mismatch draws unchanged (the delay's gate only changes size), the hold-fall delay's gate of
   10 um x 3, 5, 8, 10, 13 and 20 um left vp at most 1.14, 1.05, 0.92, 0.95, 1.01 and 1.20 mV off
   when cal fell over the ten samples at ss_1v62_m40C, and 0.37 mV on average with 10 um against
   0.45 with 5 um (`signoff sim` of the wake bench at the three corners, extracted macro). The
   10 um x 10 um gate is drawn: the boost now stays on 0.16 to 0.41 us after hold falls, and the
   worst residual offset over the three corners' samples is 10.09 mV (tt_1v80_27C, sample 5), within
   the budget. Samples 2 and 9 at ss -40 C still have vp about 0.9 mV off when cal falls; their
   offsets (3.6 and 5.9 mV) are small because their last packets fall on the other side of vref, so
   the budget's margin on the worst sample depends partly on where the dither stops. A park on a
   quiet node at vp's level, apart from vp, would remove the packets' return charge from vp.
