Packet step measurement on charges of known size

* CF of 2 pF stepped by 1 V; four packets put 64 fC into inn, then four take 80 fC out,
* so the steps are 8 mV down and 10 mV up
Vw_step w_far 0 pwl(0 0 10n 0 11n 1)
Cw w_far w_in 2p
Vw w_in 0 0
Iq 0 q_node pwl(0 0 100n 0 101n 0.64u 200n 0.64u 201n 0 250n 0 251n -0.8u 350n -0.8u 351n 0)
Vq q_node 0 0

.control
tran 0.1n 400n 0 0.1n
let q_sig = i(vq)
let w_sig = i(vw)
set step_w_from = 5e-9
set step_w_to = 40e-9
set step_down_from = 90e-9
set step_down_to = 220e-9
set step_up_from = 240e-9
set step_up_to = 370e-9
set step_packets = 4
.include ../../benches/meas/packet_step.ctl
echo "step_down_mv = $&step_down_mv"
echo "step_up_mv = $&step_up_mv"
.endc
.end
