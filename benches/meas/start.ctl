* Start-up time of a reference current, from its settling time
* Expects settle_us from settle.ctl, and variables start_final, start_least, start_t0 and start_tend.
* A current that never came up settles at once on nothing, so a final value under start_least
* counts as no start within the window, and the time is the whole window.
let start_us = settle_us
if abs($start_final) < $start_least
  let start_us = ($start_tend - $start_t0)*1e6
end
