bocrx supply rejection bench

.include cells/bocrx.spice
.include benches/disc.spice
.include benches/active.spice

* The macro, with its inn reached by name for the DC path
Xdut pin out vref clk bias_en amp_en conn hold cal osc_en clk_osc vdd vss bocrx
* Start the operating point from the stopped oscillator: with osc_en low its loop also has an
* unstable solution with every node near mid-supply, which the solver can land on (ac at ss -40 C)
.nodeset v(xdut.xosc_stop)={vdd} v(xdut.xosc_b)=0
Rtrim xdut.inn trim 1g

* Transducer quiet, returned to the IP's vss as on the board; output closed
Vs src vss dc 0 ac 0

.control
.include benches/meas/trim.ctl

* Rejection from vdd to out: the controls come from the same vdd
alter vdd acmag = 1
ac dec 20 100k 51meg
let rej_vdd = -db(v(out))
let band_db = rej_vdd
set band_from = 0.5meg
set band_to = 10meg
.include benches/meas/band_min.ctl
let rej_vdd_min = band_min_db
meas ac rej_vdd_100k find rej_vdd at=100k
meas ac rej_vdd_1m find rej_vdd at=1meg
meas ac rej_vdd_4m find rej_vdd at=4meg
meas ac rej_vdd_10m find rej_vdd at=10meg
meas ac rej_vdd_50m find rej_vdd at=50meg
set vdd_min = "$&rej_vdd_min"
set vdd_100k = "$&rej_vdd_100k"
set vdd_1m = "$&rej_vdd_1m"
set vdd_4m = "$&rej_vdd_4m"
set vdd_10m = "$&rej_vdd_10m"
set vdd_50m = "$&rej_vdd_50m"
if $trim_ok = 1
  wrdata psrr_curve.txt rej_vdd
end

* Rejection from vss to out
alter vdd acmag = 0
alter vss acmag = 1
ac dec 20 100k 51meg
let rej_vss = -db(v(out))
let band_db = rej_vss
.include benches/meas/band_min.ctl
let rej_vss_min = band_min_db
meas ac rej_vss_4m find rej_vss at=4meg

if $trim_ok = 1
  echo "psrr_vdd_db = $vdd_min"
  echo "psrr_vdd_100k_db = $vdd_100k"
  echo "psrr_vdd_1m_db = $vdd_1m"
  echo "psrr_vdd_4m_db = $vdd_4m"
  echo "psrr_vdd_10m_db = $vdd_10m"
  echo "psrr_vdd_50m_db = $vdd_50m"
  echo "psrr_vss_db = $&rej_vss_min"
  echo "psrr_vss_4m_db = $&rej_vss_4m"
else
  echo "out is more than 50 mV from vref at the operating point; no figures"
end
.endc
.end
