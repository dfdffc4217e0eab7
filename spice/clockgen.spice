* muniir clock generator, ten non-overlapping switch phases from the 160 MHz clock

.subckt clockgen clk run p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b
+ p2s1 p2s1_b p2s0 p2s0_b p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b vdd vss

* clock gate
Xgate clk run gclk vdd vss clock_gate

* self-starting one-hot ring
Xlow01 q0 q1 idle01 vdd vss nor2
Xlow23 q2 q3 idle23 vdd vss nor2
Xstart idle01 idle23 d0 vdd vss and2
Xq0 d0 gclk run q0 vdd vss dff_r
Xq1 q0 gclk run q1 vdd vss dff_r
Xq2 q1 gclk run q2 vdd vss dff_r
Xq3 q2 gclk run q3 vdd vss dff_r
Xq4 q3 gclk run q4 vdd vss dff_r

* journey toggle, flips from p4 to p0
Xboth s q4 both vdd vss and2
Xnone s q4 none vdd vss nor2
Xflip both none flip vdd vss nor2
Xs flip gclk run s vdd vss dff_r
Xs_b s s_b vdd vss inv

* The journey bit is taken one slot late for p1 to p4, so it never changes on
* the edge where p4 falls and p4s0 and p4s1 cannot glitch.
Xh s gclk run h vdd vss dff_r
Xh_b h h_b vdd vss inv

* previous phase seen off, true low and complement high
Xhigh0 p4s1_b p4s0_b high0_b vdd vss nand2
Xready0 p4s1 p4s0 high0_b ready0 vdd vss nor3
Xhigh1 p0s1_b p0s0_b high1_b vdd vss nand2
Xready1 p0s1 p0s0 high1_b ready1 vdd vss nor3
Xhigh2 p1s1_b p1s0_b high2_b vdd vss nand2
Xready2 p1s1 p1s0 high2_b ready2 vdd vss nor3
Xhigh3 p2s1_b p2s0_b high3_b vdd vss nand2
Xready3 p2s1 p2s0 high3_b ready3 vdd vss nor3
Xhigh4 p3s1_b p3s0_b high4_b vdd vss nand2
Xready4 p3s1 p3s0 high4_b ready4 vdd vss nor3

* phase drivers
Xp0s1 q0 s ready0 p0s1 p0s1_b vdd vss phase_driver
Xp0s0 q0 s_b ready0 p0s0 p0s0_b vdd vss phase_driver
Xp1s1 q1 h ready1 p1s1 p1s1_b vdd vss phase_driver
Xp1s0 q1 h_b ready1 p1s0 p1s0_b vdd vss phase_driver
Xp2s1 q2 h ready2 p2s1 p2s1_b vdd vss phase_driver
Xp2s0 q2 h_b ready2 p2s0 p2s0_b vdd vss phase_driver
Xp3s1 q3 h ready3 p3s1 p3s1_b vdd vss phase_driver
Xp3s0 q3 h_b ready3 p3s0 p3s0_b vdd vss phase_driver
Xp4s1 q4 h ready4 p4s1 p4s1_b vdd vss phase_driver
Xp4s0 q4 h_b ready4 p4s0 p4s0_b vdd vss phase_driver

.ends clockgen
