* small flat kernel: MIM units, wiring and a switch, as an extraction writes them
.subckt kernel vinp vinn ch3p ch3n p0s1 p0s1_b vdd vss
X0 vinp p0s1 ra0 vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X1 ra0 vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X2 ra0 vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X3 rb0 vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X4 ch1p vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X5 ch1p vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X6 ch1p vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Cw0 ra0 vss 1.5e-13
Cw1 ra0 ch1p 5f
Cw2 rb0 p0s1 0.02p
Cw3 CH1P VSS 2P
.ends
