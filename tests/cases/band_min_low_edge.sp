Band minimum at the band's lower end

* A low-pass with its corner at 1 MHz: -dB rises with frequency, from 10 log10(1 + 0.5^2) = 0.969 dB
* at 0.5 MHz, which is not a point of the sweep.
V1 in 0 dc 0 ac 1
R1 in out 1591.55
C1 out 0 100p

.control
ac dec 20 100k 51meg
let band_db = -db(v(out))
set band_from = 0.5meg
set band_to = 10meg
.include ../../benches/meas/band_min.ctl
echo "band_min_db = $&band_min_db"
.endc
.end
