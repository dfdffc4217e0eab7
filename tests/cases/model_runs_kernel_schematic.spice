* small hierarchical kernel: MIM units inside capacitor subcircuits, as the schematic has them
.subckt rotating_cap top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
.ends rotating_cap

.subckt history_cap top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
.ends history_cap

.subckt kernel vinp vinn ch3p ch3n p0s1 p0s1_b vdd vss
Xsa0p vinp ra0 p0s1 p0s1_b vdd vss sample_tg
Xca0 ra0 vss rotating_cap
Xcb0 rb0 vss rotating_cap
Xch1p ch1p vss history_cap
Xch3p ch3p vss history_cap
.ends kernel
