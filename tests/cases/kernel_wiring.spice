* small kernel netlist with wiring capacitors on the rotating nodes
.subckt other ra0 vss
C9 ra0 vss 500f
.ends other

.subckt kernel vinp vinn ch3p ch3n ra0 rb0
X0 vinp ra0 p0s1 p0s1_b vdd vss sample_tg
X1 vinp rb0 p0s0 p0s0_b vdd vss sample_tg
X2 ra1 rb1 ra2 rb2 ra3 rb3 ra4 rb4 vss dummy
* MIM units: a kit subcircuit and a capacitor with a model, both left out
X3 ra0 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
C0 ra1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
C1 ra0 vss 10f
C2 vss rb0 0.0125p
C3 ra0 rb0 2.5fF
C4 ra3 vinp
+ 1e-15
c5 RB4 VSS 20F $ upper case as Magic may write it
C6 ch3p vss 100f
C7 ra2 vss 0.5f ; inline comment
C8 ra2__3 vss 2f
.ends kernel
