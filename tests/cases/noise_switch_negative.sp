Switch-noise replacement where the kit gives the switch negative noise

.lib PDK_LIB ff
.temp -40

* A kit switch named as in the front end, feeding 50 Ohm
.subckt iso a b g
XMpass a g b 0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=34.8 as=43.5 pd=138 ps=160
.ends iso
.subckt fe a b g
Xiso a b g iso
.ends fe
Vs src 0 dc 0 ac 1
Xdut src out gate fe
Vgate gate 0 1.98
Rload out 0 50

* Replica for the on-resistance
Vron_pin ron_pin 0 1m
Xron ron_pin ron_top gate iso
Vron_top ron_top 0 0
Btemp temp_k 0 v=temper+273.15

.control
op
let ron = 1m/i(vron_top)
let tk = v(temp_k)
set ron_ohm = "$&ron"
set temp_k = "$&tk"
set noise_fstart = 0.5e6
set noise_fstop = 10e6
.include ../../benches/meas/noise_switch.ctl
print all > noise_terms.txt
echo "ron_ohm = $ron_ohm"
echo "temp_k = $temp_k"
.endc
.end
