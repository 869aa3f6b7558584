bocrx small-step bench

.include cells/bocrx.spice
.include benches/disc.spice
.include benches/active.spice

* The macro, with its inn reached by name for the DC path and the step
Xdut pin out vref clk bias_en amp_en conn hold cal osc_en clk_osc vdd vss bocrx
* Start the operating point from the stopped oscillator: with osc_en low its loop also has an
* unstable solution with every node near mid-supply, which the solver can land on (ac at ss -40 C)
.nodeset v(xdut.xosc_stop)={vdd} v(xdut.xosc_b)=0
Rtrim xdut.inn trim 1g

* Transducer source, quiet
Vs src 0 dc 0

* Step of charge into inn from a 50 Ohm generator with 0.5 ns edges
* 0.1 V on 0.2 pF moves out by 0.1 V x 0.2 pF/CF, about 9.4 mV: down at 20 ns and back up at 400 ns.
* Charge into inn reaches out as an echo does through CI, so the step is the amplifier's closed-loop
* step; the 0.2 pF adds under 1 % to inn's capacitance and so to the loop's feedback factor. With
* inn held by the loop, the pin moves by about 10 uV.
Vstep stp_src 0 dc 0 pwl(0 0 20n 0 20.5n 0.1 400n 0.1 400.5n 0)
Rstep stp_src stp 50
Cstep stp xdut.inn 0.2p

.control
.include benches/meas/trim.ctl
let vp_op_v = v(xdut.vp)
echo "vp_op_v = $&vp_op_v"

* Run both steps
* A 0.3 ns largest step reads the overshoot within 0.03 % of the step of a 0.1 ns one.
save v(out)
tran 0.1n 750n 0 0.3n

* Read the overshoot of each step
* The edge's jump on inn reaches the pin through CI and rings the disc at about 4.4 MHz; out carries
* that ring times CI/CF, a few uV, short of the final value for the first 130 ns or so and beyond it
* after. The loop's own peak comes within 25 ns of the edge at every corner, so the peak is sought over
* 100 ns only, and the final value is the mean over the next 250 ns, about one period of the ring.
* Overshoot under 0.05 % of the step (about 4 uV, the ring's size) is not resolved, and reads as a
* margin of at least 74.3 deg. The 1 GOhm DC path moves out by far less than 1 uV in that time,
* because the loop holds inn within tens of uV.
if $trim_ok = 1
  let os_sig = v(out)
  set os_edges = ( 20e-9 400e-9 )
  set os_pre = 15e-9
  set os_settle = 100e-9
  set os_fin = 250e-9
  set os_least = 2e-3
  set os_floor = 5e-4
  .include benches/meas/overshoot.ctl
else
  echo "out is more than 50 mV from vref at the operating point; no figures"
end
rusage time
.endc
.end
