Isolation switch on-resistance bench

.include cells/isolation.spice

* Supply
Vdd vdd 0 {vdd}

* Transmitter at rest: holds the pin at vss through its 50 Ohm
Vtx tx 0 0
Rtx tx pin 50

* Sequencer outputs through 1 kOhm: conn and bias_en rise at 10 ns
Vconn conn_src 0 pwl(0 0 10n 0 11n {vdd})
Rconn conn_src conn 1k
Vbias bias_src 0 pwl(0 0 10n 0 11n {vdd})
Rbias bias_src bias_en 1k

Xdut pin top conn bias_en vdd 0 isolation

* CI, 52 units drawn as four strips of 13, bottom plates on top; the amplifier holds the top plates at vss
XCI1 0 top sky130_fd_pr__cap_mim_m3_1 w=14 l=182
XCI2 0 top sky130_fd_pr__cap_mim_m3_1 w=14 l=182
XCI3 0 top sky130_fd_pr__cap_mim_m3_1 w=14 l=182
XCI4 0 top sky130_fd_pr__cap_mim_m3_1 w=14 l=182

* Test current, 100 uA from top through the closed switch into the pin
Itest 0 top 100u

.control
save v(pin) v(top)
tran 0.1n 300n 0 1n

* Measure the switch's drop once CI has settled, long after conn rose
let drop = v(top) - v(pin)
meas tran drop_v avg drop from=250n to=300n
let ron_ohm = drop_v / 100u
if ron_ohm > 0
  echo "ron_ohm = $&ron_ohm"
else
  echo "top is not above pin; no figure"
end
.endc
.end
