* Burst gain from the burst frequency's component over whole cycles, and from peak to peak
* Expects burst_out and burst_in (vectors of the transient), and variables burst_from, burst_to and
* burst_freq. The window must hold a whole number of cycles, or no gain is given: a single-bin DFT
* over a part cycle lets the output's level and slope into the reading.
let burst_cycles = ($burst_to - $burst_from)*$burst_freq
if abs(burst_cycles - floor(burst_cycles + 0.5)) > 1e-3
  echo "burst window of $&burst_cycles cycles is not whole; no gain"
  unlet burst_out
end

* Forget any earlier results, so a missing signal leaves the gain undefined
unlet burst_out_mean burst_in_mean burst_out_c burst_out_s burst_in_c burst_in_s burst_out_pp burst_in_pp
unlet burst_oc burst_os burst_ic burst_is gain_db gain_pp_db

* Take each signal's mean over the window out first
meas tran burst_out_mean avg burst_out from=$burst_from to=$burst_to
meas tran burst_in_mean avg burst_in from=$burst_from to=$burst_to
let burst_w = 2*pi*$burst_freq

* Correlate each with the burst frequency's cosine and sine
let burst_oc = (burst_out - burst_out_mean)*cos(burst_w*time)
let burst_os = (burst_out - burst_out_mean)*sin(burst_w*time)
let burst_ic = (burst_in - burst_in_mean)*cos(burst_w*time)
let burst_is = (burst_in - burst_in_mean)*sin(burst_w*time)
meas tran burst_out_c integ burst_oc from=$burst_from to=$burst_to
meas tran burst_out_s integ burst_os from=$burst_from to=$burst_to
meas tran burst_in_c integ burst_ic from=$burst_from to=$burst_to
meas tran burst_in_s integ burst_is from=$burst_from to=$burst_to
let gain_db = db(sqrt(burst_out_c^2 + burst_out_s^2)/sqrt(burst_in_c^2 + burst_in_s^2))

* Peak to peak, which also counts the output's drift across the window
meas tran burst_out_pp pp burst_out from=$burst_from to=$burst_to
meas tran burst_in_pp pp burst_in from=$burst_from to=$burst_to
let gain_pp_db = db(burst_out_pp/burst_in_pp)
