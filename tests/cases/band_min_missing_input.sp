Band minimum with no response given

V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 100p

.control
ac dec 20 100k 51meg
let other_db = -db(v(out))
set band_from = 0.5meg
set band_to = 10meg
.include ../../benches/meas/band_min.ctl
echo "band_min_db = $&band_min_db"
.endc
.end
