* Frequency and duty cycle of a clock over whole cycles
* Expects clock_sig (a vector of the transient) and variables clock_th (threshold, V), clock_from (s)
* and clock_cycles. The cycles start at the first rising edge after clock_from; the duty cycle is
* the time above the threshold over those cycles. Gives clock_freq_mhz and clock_duty_pct.

let clock_ok = 1
let clock_n = 0
let clock_n = length(clock_sig)
if clock_n < 2
  echo "clock: no signal given; no figures"
  let clock_ok = 0
end

* Walk the cycles edge by edge
let clock_high = 0
let clock_k = 1
let clock_first = -1
let clock_end = -1
repeat $clock_cycles
  if clock_ok = 1
    let clock_tr = -1
    meas tran clock_tr when clock_sig=$clock_th rise=$&clock_k from=$clock_from
    if clock_tr < 0
      echo "clock: fewer than $clock_cycles cycles after $clock_from s; no figures"
      let clock_ok = 0
    else
      let clock_tf = -1
      meas tran clock_tf when clock_sig=$clock_th fall=1 from=$&clock_tr
      if clock_tf < clock_tr
        echo "clock: no falling edge after the rising edge at $&clock_tr s; no figures"
        let clock_ok = 0
      else
        if clock_k = 1
          let clock_first = clock_tr
        end
        let clock_high = clock_high + clock_tf - clock_tr
        let clock_k = clock_k + 1
      end
    end
  end
end

* Close the last cycle on the next rising edge
if clock_ok = 1
  let clock_end = -1
  meas tran clock_end when clock_sig=$clock_th rise=$&clock_k from=$clock_from
  if clock_end <= clock_first
    echo "clock: the last cycle does not end; no figures"
    let clock_ok = 0
  end
end

if clock_ok = 1
  let clock_freq_mhz = 1e-6*$clock_cycles/(clock_end - clock_first)
  let clock_duty_pct = 100*clock_high/(clock_end - clock_first)
end
