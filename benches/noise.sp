bocrx input-referred noise bench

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

* Switch replica for its on-resistance, at the same gate drive and temperature
Vron_pin ron_pin 0 1m
Xron ron_pin ron_top ctl_high ctl_high ctl_high 0 isolation
Vron_top ron_top 0 0
Btemp temp_k 0 v=temper+273.15

.control
.include benches/meas/trim.ctl
let vp_op_v = v(xdut.vp)
echo "vp_op_v = $&vp_op_v"

* On-resistance and temperature at this operating point
let ron = 1m/i(vron_top)
let tk = v(temp_k)
set ron_ohm = "$&ron"
set temp_k = "$&tk"

* Integrate 0.5 to 10 MHz
* The default sparse solver is kept, because KLU breaks .noise.
set noise_fstart = 0.5e6
set noise_fstop = 10e6
.include benches/meas/noise_switch.ctl

* Keep every device's term for the split by block
print all > noise_terms.txt

if $trim_ok = 1
  * in_noise_uv, with the switch's term replaced, comes from the post script
  echo "ron_ohm = $ron_ohm"

  * Write the input noise density for the datasheet
  * The density keeps the switch's term as the kit gives it. Only in_noise_uv puts 4kT Ron in its place.
  * The spectrum is in the plot before the integrated one.
  setplot previous
  wrdata noise_density.txt inoise_spectrum
  setplot next
else
  echo "out is more than 50 mV from vref at the operating point; no figures"
end
.endc
.end
