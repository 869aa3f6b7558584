Band minimum at the band's upper end

* A high-pass with its corner at 100 MHz: -dB falls with frequency, to 10 log10(1 + 10^2) = 20.04 dB
* at 10 MHz, between the sweep's points at 9.03 MHz (20.93 dB) and 10.13 MHz.
V1 in 0 dc 0 ac 1
C1 in out 1p
R1 out 0 1591.55

.control
ac dec 20 100k 51meg
let band_db = -db(v(out))
set band_from = 0.5meg
set band_to = 10meg
.include ../../benches/meas/band_min.ctl
echo "band_min_db = $&band_min_db"
.endc
.end
