* Packet of every clock cycle over a ramp of out through the comparator's threshold
* Expects q_sig (current from the comparator into inn), w_sig (current into a spare CF whose far plate
* steps by 1 V), edge_sig (a vector that rises once a cycle while the injector is parked), and variables
* step_w_from, step_w_to, cyc_level (edge_sig's threshold), cyc_first (the rise that opens the first cycle)
* and cyc_count. Each cycle runs from one rise of edge_sig to the next.
* It gives cyc_min_mv and cyc_max_mv, the smallest and largest packet referred to out as a magnitude,
* and cyc_flips, how often the packet's sign changes from one cycle to the next (a packet into inn moves
* out down and counts as positive). A failed measurement leaves all three undefined.
let cyc_cf = 0
meas tran cyc_cf integ w_sig from=$step_w_from to=$step_w_to
let cyc_ok = 1
if cyc_cf <= 0
  let cyc_ok = 0
end
let cyc_k = $cyc_first
let cyc_ta = -1
meas tran cyc_ta when edge_sig=$cyc_level rise=$&cyc_k
let cyc_t1 = cyc_ta
if cyc_t1 < 0
  let cyc_ok = 0
end
let cyc_min_mv = 1e99
let cyc_max_mv = 0
let cyc_flips = 0
let cyc_last = 0
let cyc_n = 0
while cyc_n < $cyc_count
  if cyc_ok = 0
    break
  end
  let cyc_k = cyc_k + 1
  let cyc_t2 = -1
  let cyc_tb = -1
  meas tran cyc_tb when edge_sig=$cyc_level rise=$&cyc_k
  let cyc_t2 = cyc_tb
  if cyc_t2 <= cyc_t1
    let cyc_ok = 0
    break
  end
  let cyc_q = 1e99
  meas tran cyc_q integ q_sig from=$&cyc_t1 to=$&cyc_t2
  if cyc_q = 1e99
    let cyc_ok = 0
    break
  end
  let cyc_mv = 1e3*cyc_q/cyc_cf
  let cyc_abs = abs(cyc_mv)
  if cyc_abs < cyc_min_mv
    let cyc_min_mv = cyc_abs
  end
  if cyc_abs > cyc_max_mv
    let cyc_max_mv = cyc_abs
  end
  if cyc_n > 0
    if cyc_mv*cyc_last < 0
      let cyc_flips = cyc_flips + 1
    end
  end
  let cyc_last = cyc_mv
  let cyc_t1 = cyc_t2
  let cyc_n = cyc_n + 1
end
if cyc_ok = 0
  unlet cyc_min_mv
  unlet cyc_max_mv
  unlet cyc_flips
end
