* On-chip RC oscillator

.subckt osc osc_en clk_osc vdd vss

* Latch the stop: stop = NOR(osc_en, b), cross-coupled with b through the kick path
* stop can only rise while b is low, so osc_en falling never cuts a high phase short. If osc_en falls
* as b starts to rise, the latch settles one way or the other, and b then makes a full high phase.
* Small devices: stop and run each drive 3 to 4 um of gate, and their speed only sets when osc_en acts.
* Logic PMOS are 0.18 um long, because at 0.15 um each idle one leaks about 5 nA per um at ff 27 C.
XMsp1 sm osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp2 stop b sm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn1 stop osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsn2 stop b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrp run stop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn run stop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Sense the timing node
* Low-threshold devices keep current in both at the switching point at ss -40 C and 1.62 V. With
* standard ones a lagged x by about 1.5 ns there and stretched the period by about 10 %.
* 4/1 um: in schematic runs 8/2 um narrowed the spread over corners by 0.7 % for 38 uA more at tt,
* and 2/0.5 um widened it by 0.9 %.
XMtp a x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtn a x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Amplify, at 1.5/0.75 um so that the threshold inverter sees a light load
XMgp a2 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMgn a2 a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* Gate the kick path: a3 = NAND(a2, run) stays high while stopped, so b stays low
* 3/2 um on a2 drives the 16 um of the kick driver's gates; run only has to hold a3 high.
XMnp1 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnp2 a3 run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnn1 a3 a2 nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnn2 nm run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Kick the timing node by about half of vdd through Ck
* 12 um switches Ck in series with Cg (about 150 fF) in 0.4 ns (10 to 90 %) at ss 85 C and 1.62 V.
XMkp1 b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkp2 b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkp3 b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkn1 b a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkn2 b a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive the resistor: d = NOR(a2, stop), low while stopped so that no current flows in it
* The NOR and its inverter are small, since they drive only the 8 um of the final stage.
XMcp1 cm stop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp2 c1 a2 cm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn1 c1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcn2 c1 stop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6 um keeps d within about 3 % of vdd while it feeds the resistor
XMdp1 d c2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdp2 d c2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdn d c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Time with 12 high-po segments of 0.6 um in series, 18.7 kOhm at tt
* Short segments put 46 % of R in the kit's heads, which have no temperature coefficient, so R moves
* 3.4 % from -40 to 85 C, against 5.8 % for one resistor of the same body length.
XR1 d r1 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR8 r7 r8 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR9 r8 r9 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR10 r9 r10 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR11 r10 r11 vss sky130_fd_pr__res_high_po_0p35 l=0.6
XR12 r11 x vss sky130_fd_pr__res_high_po_0p35 l=0.6

* Time with two equal MIM units, x on both top plates
* Ck = Cg makes the kick half of the swing of b, so x stays within 0.1 V of the rails. The metal4 to
* metal5 units lie over the routing channel; 11.85 um centres the drawn block's frequency.
XCk x b sky130_fd_pr__cap_mim_m3_2 w=11.85 l=11.85
XCg x vss sky130_fd_pr__cap_mim_m3_2 w=11.85 l=11.85

* Drive the 50 fF route to the sequencer
* 1.5/0.6 um adds little to b's load; 4/2 um gives edges of 0.3 ns or less (10 to 90 %) at ss 85 C.
XMo1p bo b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo1n bo b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMo2p1 clk_osc bo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2p2 clk_osc bo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2n clk_osc bo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends osc
