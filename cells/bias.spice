* Constant-gm bias generator

.subckt bias bias_en ibias_ota ibias_pre ibias_cmp vdd vss
* Enable buffer
* Minimum devices; enb drives only three small gates
XMenp enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Beta-multiplier core
* K = 4 sets gm = 1/Rs. 8/1 um keeps the NMOS near moderate inversion, so ng stays at 0.74 V at ss -40 C.
* Each NMOS is two 4 um fingers for the common-centroid row: drains outside, the source shared inside.
XMn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
XMn2a pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
XMn2b pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
XMn2c pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
XMn2d pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
* Equal PMOS mirror, diode on the wide side so both branches carry the same current
* 16/1 um holds Vsg to 1.27 V at ss -40 C, leaving headroom for the NMOS at 1.62 V
* Four 4 um fingers each, interdigitated ABBA between dummies
XMp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
* Rs of about 3.5 kOhm sets 20 uA at tt, 16 uA at ss -40 C
* The kit draws high-po resistors only at fixed widths: 1.41 um wide and 14.3 um long gives the
* 3.55 kOhm of the first 1 um by 10 um resistor within 1 % at tt from -40 to 85 C,
* 1 % higher with high resistors and 2 % lower with low ones.
XRs ns vss vss sky130_fd_pr__res_high_po_1p41 l=14.3

* Start-up
* Mst1 pulls pg low while ng sits at zero; the weak Mst2 load lets it go once ng rises.
XMst1 pg sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst2 sx enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMst3 sx ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down switches
* Minimum size; they only hold the loop's gates at the rails, with no current once off
XMpd1 ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd2 pg bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd3 sx enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output sinks, one per block
* Copies of Mn1 for 1:1 mirrors; L = 1 um keeps the ratio within a few percent over the receivers' diode voltages
* Drawn like Mn1, each sharing its source with a neighbour in the row
XMo1 ibias_ota ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
XMo2 ibias_pre ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
XMo3 ibias_cmp ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
.ends bias
