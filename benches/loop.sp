bocrx loop-gain bench

.include cells/bocrx.spice
.include benches/disc.spice
.include benches/active.spice

* The core with the OTA's output apart, and its inn as a port for the DC path
Xdut pin out ota_out inn vref clk bias_en amp_en conn hold cal osc_en clk_osc vdd vss bocrx_core
* Start the operating point from the stopped oscillator: with osc_en low its loop also has an
* unstable solution with every node near mid-supply, which the solver can land on
.nodeset v(xdut.xosc.stop)={vdd} v(xdut.xosc.b)=0
Rtrim inn trim 1g

* Transducer source, quiet
Vs src 0 dc 0 ac 0

* Break at the OTA output
Vprobe ota_out out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
.include benches/meas/trim.ctl
let vp_op_v = v(xdut.vp)
echo "vp_op_v = $&vp_op_v"
.include benches/meas/tian.ctl

if $trim_ok = 1
  echo "pm_deg = $&pm_deg"
  echo "crossover_mhz = $&fc_mhz"
else
  echo "out is more than 50 mV from vref at the operating point; no figures"
end
.endc
.end
