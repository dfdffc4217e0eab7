* small flat kernel with two MIM sizes, as an extraction writes it: rotating units of
* 19.75 um, history units of 22.21 um, and a history node with units of both sizes
.subckt kernel vinp vinn ch3p ch3n p0s1 p0s1_b vdd vss
X0 vinp p0s1 ra0 vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X1 ra0 vss sky130_fd_pr__cap_mim_m3_1 l=19.75 w=19.75
X2 ra0 vss sky130_fd_pr__cap_mim_m3_1 l=19.75 w=19.75
X3 rb0 vss sky130_fd_pr__cap_mim_m3_1 l=19.75 w=19.75
X4 rb0 vss sky130_fd_pr__cap_mim_m3_1 w=19.75 l=19.75
X5 ch1p vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X6 ch1p vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X7 ch1p vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X8 ch2p vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X9 ch2p vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=19.75 w=19.75
X11 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Cw0 ra0 vss 1.319e-13
Cw1 ra0 rb0 3f
Cw2 rb0 vss 0.125p
Cw3 CH1P VSS 1.4P
Cw4 ch2p ch1p 20f
.ends
