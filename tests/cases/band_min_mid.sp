Band minimum inside the band

* A series R, L and C with out across R: 0 dB at its resonance of 2.25 MHz, with Q = 0.5, and
* 10 log10(1 + Q^2 (f/f0 - f0/f)^2) above it elsewhere: 7.47 dB at 0.5 MHz, 7.36 dB at 10 MHz.
V1 in 0 dc 0 ac 1
L1 in a 35.37u
C1 a out 141.47p
R1 out 0 1k

.control
ac dec 20 100k 51meg
let band_db = -db(v(out))
set band_from = 0.5meg
set band_to = 10meg
.include ../../benches/meas/band_min.ctl
echo "band_min_db = $&band_min_db"
meas ac at_lo find band_db at=0.5meg
meas ac at_hi find band_db at=10meg
echo "at_lo_db = $&at_lo"
echo "at_hi_db = $&at_hi"
.endc
.end
