Model block: CI, CF and the parasitic capacitance of inn

* The drawn CI/CF array at 4 MHz; each plate driven in turn with the others held at 0 V.
* The driver includes the corner's models and the cells first.
Vtop top 0 dc 0 ac 1
Vinn inn 0 dc 0 ac 0
Vout out 0 dc 0 ac 0
Vss vss 0 dc 0 ac 0
Xdut top inn out vss cicf

.control
* Each figure is printed at once, since every analysis starts a plot of its own
* CI: top driven, charge into inn
ac lin 1 4meg 4meg
let ci_pf = abs(imag(i(vinn)))/(2*pi*4e6)*1e12
echo "cicf_ci_pf = $&ci_pf"
* CF: out driven
alter vtop ac = 0
alter vout ac = 1
ac lin 1 4meg 4meg
let cf_pf = abs(imag(i(vinn)))/(2*pi*4e6)*1e12
echo "cicf_cf_pf = $&cf_pf"
* inn to vss: inn driven
alter vout ac = 0
alter vinn ac = 1
ac lin 1 4meg 4meg
let cinn_vss_pf = abs(imag(i(vss)))/(2*pi*4e6)*1e12
echo "cicf_cinn_vss_pf = $&cinn_vss_pf"
.endc
.end
