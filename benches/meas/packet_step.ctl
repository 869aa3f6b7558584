* Packet step at out, from the charge that the comparator moves onto inn
* Expects q_sig (current from the comparator into inn) and w_sig (current into a spare CF whose far
* plate steps by 1 V), both vectors of the transient, and variables step_w_from, step_w_to,
* step_down_from, step_down_to, step_up_from, step_up_to and step_packets.
* A packet into inn moves out down by Q/CF, so the step down is positive charge and the step up negative.
meas tran step_cf integ w_sig from=$step_w_from to=$step_w_to
meas tran step_q_down integ q_sig from=$step_down_from to=$step_down_to
meas tran step_q_up integ q_sig from=$step_up_from to=$step_up_to
let step_down_mv = 1e3*step_q_down/($step_packets*step_cf)
let step_up_mv = -1e3*step_q_up/($step_packets*step_cf)
