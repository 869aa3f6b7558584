Capacitor ratio of two ideal capacitors behind large source resistances

* 20.8 pF and 2.0 pF are a ratio of exactly 10.4. The 1 kOhm sources put the raw current ratio 11 %
* low at 4 MHz, so only a charge taken per volt at each plate gives 10.4.
Vtop top_src 0 dc 0 ac 0
Rtop top_src top 1k
Vout out_src 0 dc 0 ac 0
Rout out_src out 1k
Ctop top inn 20.8p
Cout out inn 2.0p
Vhold inn 0 0

.control
set ratio_freq = 4meg
set ratio_nominal = 10.4
.include ../../benches/meas/cicf_ratio.ctl
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
