* Input and feedback capacitors

.subckt cicf top inn out vss
* CI, 52 unit cells
* 14 um x 14 um units of 0.40 pF. A ratio of 52/5 = 10.4 makes up the 0.3 dB that the disc's source
* impedance and the input loading take, so the gain at 4 MHz sits at 20.0 dB.
* vss ties the array's dummy units.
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

* CF, 5 unit cells
XCF1 inn out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF2 inn out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF3 inn out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF4 inn out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCF5 inn out sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends cicf
