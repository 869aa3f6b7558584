* Input isolation switch

.subckt isolation pin top conn bias_en vdd vss
* Pass switch
* 120 um in 8 fingers gives 32 Ohm at tt and 49 Ohm at ss 85 C with the gate at 1.62 V.
* The gate never exceeds vdd, so top stays below vdd - Vth when the transmitter drives pin to 5 V.
* Junctions as drawn: pin on the four inner strips, top on the other five, each 0.29 um wide.
XMpass pin conn top vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9

* Clamp of top while open
* Sized so the 5 V edge coupled through the pass switch's 0.1 pF overlap moves top by only millivolts.
* Drawn as two separate fingers, each with its own top strip, so that one gate bar reaches both pads.
XMclamp top connb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* Clamp gate driver
* Minimum devices; the clamp gate is about 15 fF
XMinvp connb conn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinvn connb conn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pin discharge while biasing
* Closed in Bias only (bias_en high, conn low), so charge that a transmitter left on the disc is gone
* before the pin is connected; open in Off, where the transmitter may drive the pin to 5 V.
* 60 um in 4 fingers gives 64 Ohm at tt with the gate at vdd, so the disc's 1.67 nF empties in
* well under the 1 us of Bias.
* Junctions as drawn: pin on the two inner strips, vss on the other three.
XMdis pin dis vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* Discharge gate, bias_en and not conn
* Minimum devices; the switch gate is about 0.15 pF
XMdn1p disb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn2p disb connb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn1n disb bias_en dis_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn2n dis_mid connb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdip dis disb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdin dis disb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pin rest resistor
* 1.0 kOhm so charge left on the disc decays with R_pin (C0 + Cm) = 1.7 us.
* Two parallel legs of 5.73 um x 34 um, each about 2.0 kOhm (56.7 Ohm/um plus 72 Ohm of ends);
* together 994 Ohm at tt 27 C in ngspice. Each transmit pulse drives 5 mA through R_pin for 125 ns
* (about 3 nJ): about 0.44 mA per um of width in each leg, and 18 times the body area of the former
* 2.85 um x 7.6 um leg, which a pulse would heat by about 100 K if no heat left it.
* The kit names the 5.73 um high-po resistor res_high_po_5p73, as Magic extracts it.
XRpin1 pin vss vss sky130_fd_pr__res_high_po_5p73 l=34.0
XRpin2 pin vss vss sky130_fd_pr__res_high_po_5p73 l=34.0
.ends isolation
