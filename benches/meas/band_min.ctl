* Least of a response in dB over a band, both ends included
* Reads the vector band_db of an ac analysis and the variables band_from and band_to (Hz); gives
* band_min_db. meas's min takes only the sweep's points inside the band, and ngspice's decade sweep
* puts no point on the band's ends (10.13 MHz, not 10 MHz, at 20 points a decade from 100 kHz), so
* the values at both ends, interpolated between their two points, are taken as well.
* A missing vector or a band outside the sweep gives no band_min_db.
meas ac band_in_db min band_db from=$band_from to=$band_to
meas ac band_from_db find band_db at=$band_from
meas ac band_to_db find band_db at=$band_to
let band_least = band_in_db
if band_from_db < band_least
  let band_least = band_from_db
end
if band_to_db < band_least
  let band_least = band_to_db
end
let band_min_db = band_least
