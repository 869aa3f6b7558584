* Precharge of the non-inverting input

.subckt precharge vp ibias bias_en hold vdd vss
* Reference diode on ibias
* Four units of two 1 um x 1 um fingers, each the current of the main source, for a 4:1 mirror.
* Strong inversion (Vsg about 1 V) lowers the main source's gm to about a fifth of a weakly
* inverted one's: its gate, held to vdd by the filter capacitors against about 70 fF of wiring to vss,
* otherwise let supply ripple into vp (29 dB of vdd rejection at ff with 4 um fingers).
XMref1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=3.16 ps=5.16
XMref2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=3.16 ps=5.16
XMref3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=3.16 ps=5.16
XMref4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=3.16 ps=5.16

* Release of the mirror while off
* L = 0.5 um, because a minimum-length PMOS leaks about 50 nA/um at ff 85 C.
XMoffp ibias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Main source
* 5 uA (5.5 uA at tt with its larger Vds), because the diode's shot noise above its pole grows with the current.
* Two stacked parts with one gate: the upper one, in triode, holds the lower one's source, so the
* source's drain conductance, through which vdd reached vp (29 dB of vdd rejection at 0.5 MHz with one
* device), is about halved, while every finger stays the reference's 1 um x 1 um. Four fingers over six
* carry the reference unit's current within 2 mV of vp at every corner (five over five: 5 mV).
XMsrct src_mid ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=4 ad=1.16 as=1.45 pd=6.32 ps=8.9
XMsrcb vp ibias_filt src_mid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=6 ad=1.74 as=1.74 pd=9.48 ps=9.48

* Quiet gate for the main source
* The bias generator's noise reaches vp through this gate. About 0.5 MOhm and 12.5 pF put the filter
* corner near 25 kHz, far below the 0.5 to 10 MHz band. The resistor is high-po, 0.35 um wide and
* 525 um long (about 0.3 kOhm a square), drawn as a serpentine of 20 fingers of 26.25 um, so l is the PCell's.
* Its body is the PMOS row's n-well on vdd, so its substrate capacitance does not let vdd move the gate.
XRfilt ibias ibias_filt vdd sky130_fd_pr__res_high_po w=0.35 l=525
* Five low-threshold PMOS gate capacitors to vdd, inverted at the diode's own Vsg at every corner
* About 12.5 pF; five, because the wiring's share of the gate against vdd mattered before the source's
* fingers went to strong inversion.
XMcf1 vdd ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=3 ad=4.35 as=8.7 pd=33.48 ps=66.96
XMcf2 vdd ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=3 ad=4.35 as=8.7 pd=33.48 ps=66.96
XMcf3 vdd ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=3 ad=4.35 as=8.7 pd=33.48 ps=66.96
XMcf4 vdd ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=3 ad=4.35 as=8.7 pd=33.48 ps=66.96
XMcf5 vdd ibias_filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=10 nf=3 ad=4.35 as=8.7 pd=33.48 ps=66.96
* Bypass the filter while the boost runs, so the gate settles within Bias
* A transmission gate: the PMOS alone has about 0.2 V of overdrive at ibias's 0.78 V at ss -40 C
* (about 20 kOhm), and left the gate 7 mV short when hold fell, which then crept in over 6 us of Active.
* The 4 um low-threshold NMOS settles it within 0.1 mV by the end of Bias; the PMOS takes the first
* part of the swing down from vdd, where the NMOS is off.
XMfbyp ibias boost_b ibias_filt vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfbypn ibias boost ibias_filt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Main diode
* 10 um / 1 um sets vp to 0.51 V at 5.5 uA (0.55 V at ss -40 C, 0.48 V at ff 85 C), high enough that
* the OTA's pair, whose well is on its tail, stays saturated at ff 85 C; weak inversion gives gm
* 0.13 mS, so tau = Cdec/gm is 0.6 us.
XMdio vp vp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58

* Boost replica
* 48 times the main source and diode, so it settles at vp's own value with 49 times the current.
XMbsrc dbst ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=96 ad=27.8 as=27.8 pd=152 ps=153
* 8 um passes up to 0.39 mA at ff with the replica source still saturated.
XMbcut dbst boost_late vbst vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
* 47 fingers of the main diode's 10 um finger: one fewer than the source's 48 raises the replica's
* current density by 2 %, which centres its error against the main diode over temperature (with 48,
* vp was 1.9 mV low when the boost let go at 85 C and 0.2 mV high at -40 C).
XMbdio vbst vbst vss vss sky130_fd_pr__nfet_01v8_lvt w=470 l=1 nf=47 ad=136.3 as=136.3 pd=497.2 ps=516.8

* Boost switch
* The replica is cut on its own side, so only this switch's channel charge reaches vp when hold falls.
* 8 um gives about 100 ohm, a 10 ns pole with the 104 pF that it charges.
* Its vbst side is drawn to a point inside the replica diodes, apart from the cut's 0.3 mA path.
XMbsw vbst boost vp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16

* Clamp of vp while off
* Takes vp and the preset load to 10% within 0.11 us of bias_en falling.
XMclamp vp bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Delay hold's fall
* The boost stays on after hold falls for 0.16 us at ff 85 C, 0.22 us at tt and 0.41 us at ss -40 C,
* so it takes up the charge that the OTA's pair puts on vp as it turns on and the return charge of
* the first packets of Calibrate, which the comparator parks on vp (together about 5 mV at ss -40 C);
* the main diode alone returns vp with about 1.5 us there, as each packet that follows vp back
* returns its charge to vp in turn.
* After the boost the main diode must still remove the replica's own error (2.0 mV sigma at
* ss -40 C) before cal falls. Over the ten mismatch samples at ss -40 C a 10 um x 10 um gate leaves vp
* at most 0.95 mV off when cal falls and 0.37 mV on average; 10 um x 3, 5, 8, 13 and 20 um gates
* left 1.14, 1.05, 0.92, 1.01 and 1.20 mV at most. A 0.42 um x 6 um PMOS charges the gate
* capacitor; the NMOS resets it at once when hold rises.
XMdl1p dly hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdl1n dly hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdcap vss dly vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
* L = 0.5 um PMOS against leakage, as for the mirror release
XMdl2p hold_late dly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdl2n hold_late dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Boost enable, bias_en and the delayed hold
* Minimum size, since each gate drives only the next one
XMnap boost_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbp boost_b hold_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnan boost_b bias_en nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbn nand_mid hold_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
