OTA loop gain in its feedback network

.include cells/ota.spice

* Supply and the precharge level of the corner
.param vpre={vdd < 1.7 ? 0.57 : vdd > 1.9 ? 0.40 : 0.45}
Vdd vdd 0 {vdd}

* Precharge output
* 7.7 kOhm is 1/gm of the precharge diode; 44 units of 30 um x 30 um make its 80 pF decoupling.
Vvp vp_src 0 {vpre}
Rvp vp_src vp 7.7k noisy=0
XCdec1 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec2 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec3 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec4 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec5 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec6 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec7 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec8 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec9 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec10 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec11 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec12 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec13 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec14 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec15 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec16 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec17 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec18 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec19 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec20 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec21 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec22 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec23 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec24 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec25 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec26 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec27 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec28 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec29 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec30 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec31 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec32 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec33 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec34 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec35 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec36 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec37 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec38 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec39 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec40 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec41 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec42 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec43 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec44 vp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Bias current from the drawn bias block, enabled through the sequencer's 1 kOhm
* Its other two outputs sink into vdd, in place of the precharge and the comparator.
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Xbias bias_en ibias vdd vdd vdd 0 bias

* Enable through the sequencer's 1 kOhm
Ven en_src 0 {vdd}
Ren en_src amp_en 1k

* Reference for the operating point
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 100p

* Device under test
Xdut vp inn ota_out ibias amp_en vdd 0 ota

* Break at the OTA output
Vprobe ota_out out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

* CI, 52 units from the grounded input node
Vin top 0 dc 0 ac 0
XCI1 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI2 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI3 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI4 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI5 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI6 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI7 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI8 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI9 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI10 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI11 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI12 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI13 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI14 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI15 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI16 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI17 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI18 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI19 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI20 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI21 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI22 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI23 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI24 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI25 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI26 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI27 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI28 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI29 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI30 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI31 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI32 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI33 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI34 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI35 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI36 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI37 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI38 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI39 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI40 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI41 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI42 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI43 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI44 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI45 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI46 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI47 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI48 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI49 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI50 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI51 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI52 inn top sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* CF, 5 units
XCF1 inn out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF2 inn out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF3 inn out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF4 inn out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF5 inn out sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Wiring and comparator on inn, 5 units for 2 pF
XCp1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCp2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCp3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCp4 inn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCp5 inn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Sampling load, 20 units of 11 um x 11 um for 5 pF
XCload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload2 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload3 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload4 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload5 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload6 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload7 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload8 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload9 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload10 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload11 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload12 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload13 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload14 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload15 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload16 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload17 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload18 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload19 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCload20 out 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* DC path for inn
* Nothing calibrates here, so 1 GOhm to a searched source sets out at vref; its pole lies below 10 Hz.
Rtrim inn trim 1g noisy=0
Vtrim trim 0 {vpre}

.control
.include benches/meas/trim.ctl
let vp_op_v = v(vp)
echo "vp_op_v = $&vp_op_v"
.include benches/meas/tian.ctl
meas ac loop_dc_db find loop_db at=1e3

if $trim_ok = 1
  echo "pm_deg = $&pm_deg"
  echo "crossover_mhz = $&fc_mhz"
  echo "loop_dc_db = $&loop_dc_db"
else
  echo "out is more than 50 mV from vref at the operating point; no figures"
end
.endc
.end
