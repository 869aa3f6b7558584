bocrx small-signal gain and bandwidth bench

.include cells/bocrx.spice
.include benches/disc.spice
.include benches/active.spice

* The macro, with its inn reached by name for the DC path
Xdut pin out vref clk bias_en amp_en conn hold cal osc_en clk_osc vdd vss bocrx
* Start the operating point from the stopped oscillator: with osc_en low its loop also has an
* unstable solution with every node near mid-supply, which the solver can land on (ac at ss -40 C)
.nodeset v(xdut.xosc_stop)={vdd} v(xdut.xosc_b)=0
Rtrim xdut.inn trim 1g

* Transducer source and the closed output
Vs src 0 dc 0 ac 1

.control
.include benches/meas/trim.ctl
let vp_op_v = v(xdut.vp)
echo "vp_op_v = $&vp_op_v"

* Gain from Vs at 4 MHz and the -3 dB corner above it
ac dec 100 10k 200meg
let gain = db(v(out)/v(src))
meas ac gain_4mhz find gain at=4meg
let g3 = gain_4mhz - 3
meas ac fbw when gain=g3 fall=last

if $trim_ok = 1
  let gain_4mhz_db = gain_4mhz
  let bw_mhz = fbw/1e6
  echo "gain_4mhz_db = $&gain_4mhz_db"
  echo "bw_mhz = $&bw_mhz"

  * Write the gain curve for the datasheet
  wrdata gain_curve.txt gain
else
  echo "out is more than 50 mV from vref at the operating point; no figures"
end
.endc
.end
