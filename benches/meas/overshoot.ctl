* Overshoot of steps and the phase margin of the equivalent second-order loop
* Expects os_sig (a vector of the transient) and variables os_edges (a list of edge times, s),
* os_pre (window before each edge for its start value), os_settle (edge to the final window, the end
* of the peak search), os_fin (length of the final window), os_least (smallest step accepted, V) and
* os_floor (the smallest overshoot the signal resolves, a fraction of the step; 0 for a clean one).
* Each edge gives its overshoot beyond its final value over its step, in the step's own direction,
* and its 10-90 rise time; the edge with the most overshoot gives the printed figures.
* zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2), PM = atan(2 zeta/sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
* As OS falls to zero zeta rises to 1 and PM to atan(2/sqrt(sqrt(5) - 2)) = 76.35 deg. An overshoot
* at or below the floor gives the margin at the floor (76.35 deg at a floor of 0) as a lower bound,
* with pm_step_bound = 1.

let os_ok = 1
let os_worst = -1e30
let os_worst_rise = 0
let os_worst_step = 0

* Check the signal and the windows
let os_n = 0
let os_n = length(os_sig)
if os_n < 2
  echo "overshoot: no signal given; no figures"
  let os_ok = 0
else
  let os_tlast = time[length(time) - 1]
end

if os_ok = 1
  foreach os_te $os_edges
    let os_a = $os_te - $os_pre
    let os_b = $os_te + $os_settle
    let os_c = $os_te + $os_settle + $os_fin
    set os_from = "$&os_a"
    set os_peak_to = "$&os_b"
    set os_to = "$&os_c"
    if os_a < 0
      echo "overshoot: the window before the edge at $os_te s starts before the run; no figures"
      let os_ok = 0
    end
    if os_c > os_tlast
      echo "overshoot: the final window after the edge at $os_te s ends after the run; no figures"
      let os_ok = 0
    end
    if os_ok = 1
      * Start and final values, and the step between them
      let os_v0 = 1e30
      let os_v1 = 1e30
      meas tran os_v0 avg os_sig from=$os_from to=$os_te
      meas tran os_v1 avg os_sig from=$os_peak_to to=$os_to
      let os_step = os_v1 - os_v0
      if abs(os_v0) > 1e29 or abs(os_v1) > 1e29
        echo "overshoot: no start or final value at the edge at $os_te s; no figures"
        let os_ok = 0
      else
        if abs(os_step) < $os_least
          echo "overshoot: no step at the edge at $os_te s; no figures"
          let os_ok = 0
        end
      end
    end
    if os_ok = 1
      * Peak in the step's direction, beyond the final value
      let os_hi = 1e30
      let os_lo = 1e30
      meas tran os_hi max os_sig from=$os_te to=$os_peak_to
      meas tran os_lo min os_sig from=$os_te to=$os_peak_to
      if os_step > 0
        let os_e = (os_hi - os_v1)/os_step
      else
        let os_e = (os_lo - os_v1)/os_step
      end

      * Rise time between 10 and 90 % of the step, first crossings after the edge
      let os_l10 = os_v0 + 0.1*os_step
      let os_l90 = os_v0 + 0.9*os_step
      set os_lev10 = "$&os_l10"
      set os_lev90 = "$&os_l90"
      let os_rise = -1
      meas tran os_rise trig os_sig val=$os_lev10 td=$os_te cross=1 targ os_sig val=$os_lev90 td=$os_te cross=1
      if abs(os_hi) > 1e29 or abs(os_lo) > 1e29 or os_rise <= 0
        echo "overshoot: no peak or rise time at the edge at $os_te s; no figures"
        let os_ok = 0
      else
        let os_e_pct = os_e*100
        let os_rise_ns = os_rise*1e9
        let os_step_mv = os_step*1e3
        echo "edge at $os_te s: step $&os_step_mv mV, overshoot $&os_e_pct %, rise $&os_rise_ns ns"
        if os_e > os_worst
          let os_worst = os_e
          let os_worst_rise = os_rise
          let os_worst_step = os_step
        end
      end
    end
  end
end

* Convert the worst overshoot to a damping ratio and a phase margin
if os_ok = 1
  let rise_ns = os_worst_rise*1e9
  let step_mv = os_worst_step*1e3
  let overshoot_pct = os_worst*100
  if os_worst < 0
    let overshoot_pct = 0
  end
  echo "step_mv = $&step_mv"
  echo "rise_ns = $&rise_ns"
  echo "overshoot_pct = $&overshoot_pct"
  if os_worst >= 1
    echo "overshoot of 100 % or more: no second-order margin"
  else
    if os_worst > $os_floor
      let os_ln = ln(os_worst)
      let zeta_step = -os_ln/sqrt(pi^2 + os_ln^2)
      let pm_step_deg = atan(2*zeta_step/sqrt(sqrt(1 + 4*zeta_step^4) - 2*zeta_step^2))*180/pi
      echo "zeta_step = $&zeta_step"
      echo "pm_step_deg = $&pm_step_deg"
      echo "pm_step_bound = 0"
    else
      let os_zb = 1
      if $os_floor > 0
        let os_ln = ln($os_floor)
        let os_zb = -os_ln/sqrt(pi^2 + os_ln^2)
      end
      let pm_step_deg = atan(2*os_zb/sqrt(sqrt(1 + 4*os_zb^4) - 2*os_zb^2))*180/pi
      let os_floor_pct = $os_floor*100
      echo "overshoot at or below $&os_floor_pct % of the step: the equivalent second-order margin is at least $&pm_step_deg deg"
      echo "pm_step_deg = $&pm_step_deg"
      echo "pm_step_bound = 1"
    end
  end
end
