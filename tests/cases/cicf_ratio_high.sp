Capacitor ratio 1 % above nominal

* 21.0 pF over 2.0 pF is 10.5, 0.96 % above 10.4.
Vtop top_src 0 dc 0 ac 0
Rtop top_src top 1k
Vout out_src 0 dc 0 ac 0
Rout out_src out 1k
Ctop top inn 21.0p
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
