* Start-up time of a gated clock, from each enable to the end of its first full period
* Expects start_clock and start_en (vectors of the transient) and variables start_th (threshold, V)
* and start_enables (number of enable rising edges to check). The clock is low while stopped, so its
* first full period ends on its second rising edge after the enable. Gives start_ns, the longest.

let start_ok = 1
let start_n = 0
let start_n = length(start_clock)
let start_m = 0
let start_m = length(start_en)
if start_n < 2 or start_m < 2
  echo "start: no clock or enable given; no figures"
  let start_ok = 0
end

let start_worst = -1
let start_k = 1
repeat $start_enables
  if start_ok = 1
    let start_te = -1
    meas tran start_te when start_en=$start_th rise=$&start_k
    if start_te < 0
      echo "start: fewer than $start_enables enable edges; no figures"
      let start_ok = 0
    else
      let start_t2 = -1
      meas tran start_t2 when start_clock=$start_th rise=2 from=$&start_te
      if start_t2 < start_te
        echo "start: no full period after the enable at $&start_te s; no figures"
        let start_ok = 0
      else
        if start_t2 - start_te > start_worst
          let start_worst = start_t2 - start_te
        end
        let start_k = start_k + 1
      end
    end
  end
end

if start_ok = 1
  let start_ns = 1e9*start_worst
end
