* Capacitor ratio from the charges that two plates put onto a held node
* Expects sources vtop and vout (each behind its source resistance), a source vhold on the shared node,
* nodes top and out, and variables ratio_freq and ratio_nominal.
* Each charge is taken per volt reached at its own plate, so the source resistances drop out.

* Drive top alone
alter @vtop[acmag] = 1
alter @vout[acmag] = 0
ac lin 1 $ratio_freq $ratio_freq
let ratio_q_top = imag(i(vhold)/v(top))
set ratio_plot_top = $curplot

* Drive out alone
alter @vtop[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 $ratio_freq $ratio_freq
let ratio_q_out = imag(i(vhold)/v(out))

* Keep the figures only when both plates put charge onto the node
let ratio_q_top_both = {$ratio_plot_top}.ratio_q_top
if ratio_q_top_both > 0 & ratio_q_out > 0
  let ratio = ratio_q_top_both/ratio_q_out
  let ratio_error_pct = abs(ratio/$ratio_nominal - 1)*100
end
