CI/CF ratio bench

.include cells/cicf.spice

* Hold inn at the precharge level, as the closed loop does, and tie the dummies
Vhold inn 0 dc 0.45
Xdut top inn out vss cicf
Vss vss 0 0

* Drive top and out through 100 Ohm each, from their working levels
* The measurement drives them in turn at 4 MHz and divides by the voltage at each plate.
Vtop top_src 0 dc 0 ac 0
Rtop top_src top 100
Vout out_src 0 dc 0.9 ac 0
Rout out_src out 100

.control
set ratio_freq = 4meg
set ratio_nominal = 10.4
.include benches/meas/cicf_ratio.ctl
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
