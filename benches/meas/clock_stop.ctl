* Stops of a gated clock: the shortest high phase, and stops that end badly
* Expects stop_clock and stop_en (vectors of the transient) and variables stop_th (threshold, V),
* stop_low (level the clock must stay under once stopped, V), stop_guard (s), stop_count (number of
* enable falling edges) and stop_edges (most clock rising edges searched).
* After an enable falls the clock may finish the high phase in progress, or one that it began within
* the guard, while the stop latch decided. From the end of that phase plus the guard to the next
* enable rising edge, or the end of the run, it must stay under stop_low, so a late pulse, a runt or a
* clock left high is a fault. Gives stop_faults, the number of stops
* with a fault, and stop_min_high_ns, the shortest complete high phase in the run.

let stop_ok = 1
let stop_n = 0
let stop_n = length(stop_clock)
let stop_m = 0
let stop_m = length(stop_en)
if stop_n < 2 or stop_m < 2
  echo "stop: no clock or enable given; no figures"
  let stop_ok = 0
else
  let stop_tend = time[length(time) - 1]
end

* Shortest complete high phase, edge by edge; the search for the edge after the last one fails
let stop_min_high = 1
let stop_pulses = 0
let stop_k = 1
let stop_more = 1
repeat $stop_edges
  if stop_ok = 1 and stop_more = 1
    let stop_tr = -1
    meas tran stop_tr when stop_clock=$stop_th rise=$&stop_k
    if stop_tr < 0
      let stop_more = 0
    else
      let stop_tf = -1
      meas tran stop_tf when stop_clock=$stop_th fall=1 from=$&stop_tr
      if stop_tf < stop_tr
        let stop_more = 0
      else
        let stop_pulses = stop_pulses + 1
        if stop_tf - stop_tr < stop_min_high
          let stop_min_high = stop_tf - stop_tr
        end
        let stop_k = stop_k + 1
      end
    end
  end
end
if stop_ok = 1 and stop_pulses = 0
  echo "stop: no complete high phase; no figures"
  let stop_ok = 0
end

* Each stop: the phase in progress, then the clock low until the next enable
let stop_bad = 0
let stop_j = 1
repeat $stop_count
  if stop_ok = 1
    let stop_te = -1
    meas tran stop_te when stop_en=$stop_th fall=$&stop_j
    if stop_te < 0
      echo "stop: fewer than $stop_count enable falling edges; no figures"
      let stop_ok = 0
    end
  end
  if stop_ok = 1
    let stop_until = stop_tend
    if stop_j < $stop_count
      let stop_until = -1
      meas tran stop_until when stop_en=$stop_th rise=1 from=$&stop_te
      if stop_until < stop_te
        echo "stop: no enable after the stop at $&stop_te s; no figures"
        let stop_ok = 0
      end
    end
  end
  if stop_ok = 1
    let stop_tg = stop_te + $stop_guard
    let stop_v = 0
    meas tran stop_v find stop_clock at=$&stop_tg
    let stop_tq = stop_tg
    if stop_v > $stop_th
      let stop_tq = stop_until
      meas tran stop_tq when stop_clock=$stop_th fall=1 from=$&stop_tg
    end
    let stop_a = stop_tq + $stop_guard
    if stop_a >= stop_until
      echo "stop: the clock is still high at the end of the stop at $&stop_te s"
      let stop_bad = stop_bad + 1
    else
      let stop_peak = 0
      meas tran stop_peak max stop_clock from=$&stop_a to=$&stop_until
      if stop_peak > $stop_low
        echo "stop: the clock reaches $&stop_peak V after the stop at $&stop_te s"
        let stop_bad = stop_bad + 1
      end
    end
    let stop_j = stop_j + 1
  end
end

if stop_ok = 1
  let stop_faults = stop_bad
  let stop_min_high_ns = 1e9*stop_min_high
end
