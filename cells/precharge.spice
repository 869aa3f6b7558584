* Precharge of the non-inverting input

.subckt precharge vp ibias bias_en hold vdd vss
* Reference diode on ibias
* Four units, each the same as the main source, for a 4:1 mirror.
* lvt at L = 2 um: the main source's drain conductance set vp's supply rejection below 1 MHz, and
* L = 2 um halves it; Vsg stays under 0.8 V at ss -40 C, so the bias block's sink keeps its headroom.
* Every mirror device is 7 um wide or more, because narrower ones fall in another model bin (12% ratio error at ss).
XMref1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMref2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMref3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
XMref4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16

* Release of the mirror while off
* L = 0.5 um, because a minimum-length PMOS leaks about 50 nA/um at ff 85 C.
XMoffp ibias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Main source
* 5 uA (5.5 uA at tt with its larger Vds), because the diode's shot noise above its pole grows with the current.
* L = 2 um as the mirror: about 0.9 uA/V of drain conductance at L = 1 um gave 29 dB of vdd rejection at 0.5 MHz.
XMsrc vp ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16

* Quiet gate for the main source
* The bias generator's noise reaches vp through this gate. About 0.5 MOhm and 10 pF put the filter
* corner near 30 kHz, far below the 0.5 to 10 MHz band. The resistor is high-po, 0.35 um wide and
* 525 um long (about 0.3 kOhm a square), drawn as a serpentine of 20 fingers of 26.25 um, so l is the PCell's.
XRfilt ibias ibias_filt vss sky130_fd_pr__res_high_po w=0.35 l=525
* Four low-threshold PMOS gate capacitors to vdd, inverted at the diode's own Vsg at every corner
XMcf1 vdd ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=3 ad=4.35 as=8.7 pd=33.48 ps=66.96
XMcf2 vdd ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=3 ad=4.35 as=8.7 pd=33.48 ps=66.96
XMcf3 vdd ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=3 ad=4.35 as=8.7 pd=33.48 ps=66.96
XMcf4 vdd ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=3 ad=4.35 as=8.7 pd=33.48 ps=66.96
* Bypass the filter while bias_en and hold are high, so the gate settles within Bias
* 2 um wide at the shortest low-threshold length: a narrower switch left the 10 pF short of ibias at
* ss -40 C, and vp then wandered into Active with the filter's 4 us time constant.
XMfbyp ibias boost_b ibias_filt vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Main diode
* 10 um / 1 um sets vp to 0.51 V at 5.5 uA (0.55 V at ss -40 C, 0.48 V at ff 85 C), high enough that the
* OTA's pair, whose well is on its tail, stays saturated at ff 85 C; weak inversion gives gm 0.13 mS,
* so tau = Cdec/gm is 0.6 us.
XMdio vp vp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58

* Boost replica
* 24 times the main source and diode, so it settles at vp's own value with 25 times the current; at
* L = 2 um a 48-fold source no longer fit under the capacitors. vp is within 1.8 mV when hold falls at ss -40 C.
XMbsrc dbst ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=48 ad=55.7 as=55.7 pd=220 ps=224
* 8 um passes up to 0.39 mA at ff with the replica source still saturated.
XMbcut dbst boost_late vbst vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
* 24 fingers of the main diode's finger
XMbdio vbst vbst vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=24 ad=69.6 as=69.6 pd=253.9 ps=263.9

* Boost switch
* The replica is cut on its own side, so only this switch's channel charge reaches vp when hold falls.
* 8 um gives about 100 ohm, a 10 ns pole with the 104 pF that it charges.
* Its vbst side is drawn to a point inside the replica diodes, apart from the cut's 0.3 mA path.
XMbsw vbst boost vp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16

* Clamp of vp while off
* Takes vp and the preset load to 10% within 0.11 us of bias_en falling.
XMclamp vp bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Boost enable, bias_en and hold
* Minimum size, since each gate drives only the next one
XMnap boost_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbp boost_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnan boost_b bias_en nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbn nand_mid hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the boost switch
* L = 0.5 um PMOS against leakage, as for the mirror release
XMbip boost boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbin boost boost_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Delay the replica cut
* The cut must open after the boost switch, or the replica drains vp while its source stops.
* L = 1 um inverters give about 1 ns.
XMd1p boost_mid boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1n boost_mid boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2p boost_late boost_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2n boost_late boost_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Invert the enable
* L = 0.5 um PMOS against leakage, as for the mirror release
XMeip bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMein bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Decoupling, 44 units of 30 um x 30 um
* 80 pF holds the diode's noise in the 0.5 to 10 MHz band to about 5 uV.
* The capm plate is on vp and the bottom plate on vss, so the bottom plate's substrate capacitance is shorted.
XCdec1 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec2 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec3 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec4 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec5 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec6 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec7 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec8 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec9 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec10 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec11 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec12 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec13 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec14 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec15 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec16 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec17 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec18 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec19 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec20 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec21 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec22 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec23 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec24 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec25 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec26 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec27 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec28 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec29 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec30 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec31 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec32 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec33 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec34 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec35 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec36 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec37 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec38 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec39 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec40 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec41 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec42 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec43 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec44 vp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends precharge
