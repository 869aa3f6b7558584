Model block: the isolation switch's resistances

* 1 mV on pin and on top, with the controls of each phase; the driver includes the models and cells.
Vdd vdd 0 {vdd}
Vconn conn 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vpin pin 0 1m
Vtop top 0 0
Xdut pin top conn bias_en vdd 0 isolation

.control
* Each figure is printed at once, since every analysis starts a plot of its own
* Closed: current through the switch into top
op
let vsup = v(vdd)
set vsup = "$&vsup"
let ron = 1m/abs(i(vtop))
echo "sw_ron_ohm = $&ron"
* Open, enables low: pin through its rest resistor; top held at 1 mV against the clamp
alter vconn dc = 0
alter vbias_en dc = 0
alter vtop dc = 1m
op
let rpin = 1m/abs(i(vpin))
set rpin = "$&rpin"
let rclamp = 1m/abs(i(vtop))
echo "sw_rpin_ohm = $&rpin"
echo "sw_rclamp_ohm = $&rclamp"
* Open in Bias: the discharge switch beside the rest resistor
alter vbias_en dc = $vsup
op
let rdis = 1/(abs(i(vpin))/1m - 1/$rpin)
echo "sw_rdis_ohm = $&rdis"
.endc
.end
