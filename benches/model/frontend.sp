Model reference: the whole front end in Active, from a source in series with C0

* The model's own source: Vs in series with the disc's clamped capacitance C0 and nothing else,
* so that the model and these transistors see the same network. The driver sets c0 and includes
* the corner's models and the cells first. The burst is 5 mV at 4 MHz from 0.25 us; the model is
* driven by the source waveform that this run writes.
.include cells/bocrx.spice

* Supply and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 100p

* Controls through the sequencer's 1 kOhm, set to Active; each is altered for the phase currents
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Vamp_en amp_en_src 0 {vdd}
Ramp_en amp_en_src amp_en 1k
Vconn conn_src 0 {vdd}
Rconn conn_src conn 1k
Vhold hold_src 0 0
Rhold hold_src hold 1k
Vcal cal_src 0 0
Rcal cal_src cal 1k
Rclk clk 0 50
* Oscillator stopped, its output loaded by the route to the sequencer's clock mux
Rosc_en osc_en 0 1k
Cclk_osc clk_osc 0 50f

* Source: Vs in series with C0
Vs src 0 dc 0 ac 1 sin(0 5m 4meg 0.25u)
C0 src pin {c0}

* Front end with its 5 pF load, the output joined
Xdut pin out ota_out inn vref clk bias_en amp_en conn hold cal osc_en clk_osc vdd 0 bocrx_core
* Start the operating point from the stopped oscillator: with osc_en low its loop also has an
* unstable solution with every node near mid-supply, which the solver can land on (the model bench's phase currents)
.nodeset v(xdut.xosc.stop)={vdd} v(xdut.xosc.b)=0
Vjoin ota_out out 0
Cload out 0 5p

* DC path for inn
* Nothing calibrates here, so 1 GOhm to a searched source sets out at vref; its pole lies below 10 Hz.
Rtrim inn trim 1g
Vtrim trim 0 0.45

* Switch replica for its on-resistance in the noise figure
Vron_pin ron_pin 0 1m
Xron ron_pin ron_top vdd_ron vdd_ron vdd_ron 0 isolation
Vron_sup vdd_ron 0 {vdd}
Vron_top ron_top 0 0
Btemp temp_k 0 v=temper+273.15

.control
.include benches/meas/trim.ctl

* Operating point: precharge level, offset and leakage of inn, supply current in Active
let vp_op = v(xdut.vp)
let vinn_op = v(inn)
let vos_op = v(inn) - v(xdut.vp)
let ileak_op = (v(inn) - v(trim))/1e9
let idd_active_op = -i(vdd)
let ron = 1m/i(vron_top)
let tk = v(temp_k)
set ron_ohm = "$&ron"
set temp_k = "$&tk"
echo "fe_vp = $&vp_op"
echo "fe_vinn = $&vinn_op"
echo "fe_vos = $&vos_op"
echo "fe_ileak = $&ileak_op"
echo "fe_idd_active = $&idd_active_op"

* Gain at 4 MHz from the small-signal analysis, as a cross-check of the burst
ac lin 1 4meg 4meg
let ac_gain = db(v(out)/v(src))
let fe_ac_gain_db = ac_gain
echo "fe_ac_gain_db = $&fe_ac_gain_db"

* Input noise density, and its total with the switch's term replaced by 4kT Ron
set noise_fstart = 0.5e6
set noise_fstop = 10e6
.include benches/meas/noise_switch.ctl
* The model bench takes the switch's term out of these by its model (scripts/noise_shares.py)
print all > fe_noise_terms.txt
noise v(out) vs dec 20 100k 100meg
setplot previous
wrdata fe_noise.txt inoise_spectrum

* Burst from the operating point, with every largest step at 1 ns
tran 0.5n 2.75u 0 1n
wrdata fe_burst.txt v(src) v(out)

* Supply current of each phase with the clock stopped
let vsup = vecmax(v(vdd))
set vsup = "$&vsup"
* Calibrate: cal high
alter vcal dc = $vsup
op
let idd_cal = -i(vdd)
echo "fe_idd_cal = $&idd_cal"
* Bias: amplifier off, inputs held, pin open
alter vcal dc = 0
alter vamp_en dc = 0
alter vconn dc = 0
alter vhold dc = $vsup
op
let idd_bias = -i(vdd)
echo "fe_idd_bias = $&idd_bias"
* Off: every enable low
alter vbias_en dc = 0
op
let idd_off = -i(vdd)
echo "fe_idd_off = $&idd_off"

if $trim_ok = 1
  echo "fe_trim_ok = 1"
else
  echo "fe_trim_ok = 0"
end
.endc
.end
