Packet of every cycle with too few cycle edges

* CF of 2 pF stepped by 1 V; cycles of 20 ns bounded by the rises of a 50 % edge at 5 ns + k 20 ns.
* Six cycles: 16 fC into inn three times, then 20 fC, 12 fC and 20 fC out of it, each as a 2 ns pulse
* in the middle of its cycle: packets of 8, 8, 8, 10, 6 and 10 mV, so the least is 6 mV, the most 10 mV,
* and the sign changes once. Nine cycles are asked for, and the run holds only seven rises.
Vw_step w_far 0 pwl(0 0 1n 0 1.5n 1)
Cw w_far w_in 2p
Vw w_in 0 0
Vedge edge 0 pulse(0 1 5n 0.1n 0.1n 9.9n 20n)
Iq 0 q_node pwl(0 0 14n 0 14.01n 8u 16n 8u 16.01n 0
+ 34n 0 34.01n 8u 36n 8u 36.01n 0
+ 54n 0 54.01n 8u 56n 8u 56.01n 0
+ 74n 0 74.01n -10u 76n -10u 76.01n 0
+ 94n 0 94.01n -6u 96n -6u 96.01n 0
+ 114n 0 114.01n -10u 116n -10u 116.01n 0)
Vq q_node 0 0

.control
tran 0.01n 140n 0 0.01n
let q_sig = i(vq)
let w_sig = i(vw)
let edge_sig = v(edge)
set step_w_from = 0.5e-9
set step_w_to = 4e-9
set cyc_level = 0.5
set cyc_first = 1
set cyc_count = 9
.include ../../benches/meas/packet_cycles.ctl
echo "cyc_min_mv = $&cyc_min_mv"
echo "cyc_max_mv = $&cyc_max_mv"
echo "cyc_flips = $&cyc_flips"
.endc
.end
