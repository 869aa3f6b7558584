Capacitor ratio with the plates exchanged

* The large capacitor is on out and the small one on top, so the ratio is 2.0/20.8.
Vtop top_src 0 dc 0 ac 0
Rtop top_src top 1k
Vout out_src 0 dc 0 ac 0
Rout out_src out 1k
Ctop top inn 2.0p
Cout out inn 20.8p
Vhold inn 0 0

.control
set ratio_freq = 4meg
set ratio_nominal = 10.4
.include ../../benches/meas/cicf_ratio.ctl
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
