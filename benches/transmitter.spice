* Bench transmitter on the pin
* The deck sets trelease, the time at which the release switch opens with the pin at 0 V.

* Transmit pulse: 0-5-0 V for 125 ns from 0.3 us, through 2 Ohm with 2 ns edges
Vtx tx_src 0 pwl(0 0 300n 0 302n 5 427n 5 429n 0)
Rtx tx_src tx 2

* Release switch, a 5 V transmission gate
Vtx_rail tx_rail 0 5
Vtx_n txn 0 pwl(0 5 {trelease} 5 {trelease + 2n} 0)
Vtx_p txp 0 pwl(0 0 {trelease} 0 {trelease + 2n} 5)
XMtxn tx txn pin 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=290 as=290 pd=1060 ps=1060
XMtxp tx txp pin tx_rail sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=0.5 nf=40 ad=580 as=580 pd=2120 ps=2120
