* Input noise terms, with 4kT Ron ready to replace the isolation switch's kit term
* Expects variables noise_fstart and noise_fstop, ron_ohm and temp_k, a source vs and a node out.
* Noise is kept as power, because the kit's fully-on g5v0d10v5 gives a negative term whose root is nan.
* scripts/noise_shares.py reads the terms that the bench prints, takes every g5v0d10v5 term out by
* its model name and puts noise_ktr in its place: in_noise_uv comes from there.
set sqrnoise
noise v(out) vs dec 100 $noise_fstart $noise_fstop 1
let noise_total = inoise_total
let noise_band = $noise_fstop - $noise_fstart
let noise_ktr = 4*1.380649e-23*$temp_k*$ron_ohm*noise_band
