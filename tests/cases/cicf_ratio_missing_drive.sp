Capacitor ratio with no drive on out

* Out has no source, so no charge reaches inn from it and no ratio may be given.
Vtop top_src 0 dc 0 ac 0
Rtop top_src top 1k
Rout out 0 1k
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
