* muniir top: passive switched-capacitor IIR low-pass, fully differential

.include sequencer.spice
.include clockgen.spice
.include kernel.spice
.include wire_loads.spice

.subckt muniir vinp vinn voutp voutn clk en bw rst_n ready ibias vcm vdd vss

* wake sequencer, clock gated by en at the input; bw is read at each wake
Xseq clk rst_n en bw clk_on run short short_b pre pre_b div_en bias_en ready wide mode vdd vss sequencer

* switch drives
Xclk clk_on run
+ p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b p2s1 p2s1_b p2s0 p2s0_b
+ p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b
+ vdd vss clockgen
Xphw p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b p2s1 p2s1_b p2s0 p2s0_b
+ p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b vss phase_wires

* kernel
Xker vinp vinn ch3p ch3n
+ p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b p2s1 p2s1_b p2s0 p2s0_b
+ p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b
+ pre pre_b short short_b mode wide vcm vdd vss kernel

* output followers and their bias
Xbias ibias bias_en vbp vdd vss bias_mirror
Xbufp ch3p voutp vbp vdd vss follower
Xbufn ch3n voutn vbp vdd vss follower

* common-mode divider
Xdiv div_en pre vcm vdd vss divider

.ends muniir
