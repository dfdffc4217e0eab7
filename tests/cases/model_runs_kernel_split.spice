* small kernel with two MIM sizes and a history in two parts behind a mode gate,
* with wiring on the switched node as an extraction adds it
.subckt rotating_cap top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8
.ends rotating_cap

.subckt history_fixed top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
.ends history_fixed

.subckt history_switched top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
.ends history_switched

.subckt kernel vinp vinn ch3p ch3n p0s1 p0s1_b mode mode_b vdd vss
Xsa0p vinp ra0 p0s1 p0s1_b vdd vss sample_tg
Xca0 ra0 vss rotating_cap
Xch1p ch1p vss history_fixed
Xch1p_sw ch1p_sw vss history_switched
Xmode1p ch1p ch1p_sw mode mode_b vdd vss mode_tg
Cw0 ch1p_sw vss 40f
Cw1 ra0 vss 60f
.ends kernel
