* On-chip RC oscillator

.subckt osc osc_en clk_osc vdd vss

* Stop latch: stop = NOR(osc_en, b), cross-coupled with b through the kick path
* stop can only rise while b is low, so osc_en falling never cuts a high phase short.
XMsp1 sm osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp2 stop b sm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn1 stop osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsn2 stop b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrp run stop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn run stop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Threshold inverter on the timing node
* Low-threshold devices keep current in both at the switching point at ss -40 C and 1.62 V; with
* standard ones a lagged by x by 1.5 ns there and stretched the period by 10 %.
XMtp a x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMtn a x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gain stage, small so that the threshold inverter sees a light load
XMgp a2 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMgn a2 a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* a3 = NAND(a2, run): held high while stopped, so the kick driver holds b low
XMnp1 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnp2 a3 run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnn1 a3 a2 nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnn2 nm run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Kick driver: b steps the timing node by about half of vdd through Ck
* 12 um switches Ck in series with Cg (about 150 fF) in 0.2 ns at ss 1.62 V.
XMkp b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMkn b a3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Resistor driver: d = NOR(a2, stop), low while stopped so no current flows in R
XMcp1 cm stop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp2 c1 a2 cm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn1 c1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcn2 c1 stop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6 um keeps the switch's drop under 3 % of the 22 kOhm timing resistor
XMdp d c2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMdn d c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Timing resistor, 15 segments of 0.5 um in series, about 22 kOhm at tt
* Short segments put half of R in the kit's heads, which have no temperature coefficient, so R
* moves 3 % from -40 to 85 C rather than 6 %.
XR1 d r1 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR8 r7 r8 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR9 r8 r9 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR10 r9 r10 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR11 r10 r11 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR12 r11 r12 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR13 r12 r13 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR14 r13 r14 vss sky130_fd_pr__res_high_po_0p35 l=0.5
XR15 r14 x vss sky130_fd_pr__res_high_po_0p35 l=0.5

* Timing capacitors, equal MIM units with x on both top plates
* Ck = Cg makes the kick half of the swing of b, so x stays within the rails.
XCk x b sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCg x vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Output buffer for the 50 fF route to the sequencer
XMo1p bo b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo1n bo b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMo2p clk_osc bo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMo2n clk_osc bo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire loads
* About 1 fF for a short local net, 3 to 5 fF for the nets that run to the capacitors and resistor
Cwire_x x vss 5f
Cwire_b b vss 5f
Cwire_d d vss 3f
Cwire_stop stop vss 3f
Cwire_run run vss 2f
Cwire_a a vss 1f
Cwire_a2 a2 vss 2f
Cwire_a3 a3 vss 1f
Cwire_c1 c1 vss 1f
Cwire_c2 c2 vss 1f
Cwire_bo bo vss 1f
.ends osc
