* estimated wire loads of the schematic; a drawn block drops its own and uses its extraction

.subckt kernel_wires vinp vinn ra0 ra1 ra2 ra3 ra4 rb0 rb1 rb2 rb3 rb4 ch1p ch1n ch2p ch2n ch3p ch3n vss
* input bus along the sampling switches
Cwvinp vinp vss 80f
Cwvinn vinn vss 80f
* rotating nodes, eight switches and a 2 pF pair each
Cwra0 ra0 vss 30f
Cwra1 ra1 vss 30f
Cwra2 ra2 vss 30f
Cwra3 ra3 vss 30f
Cwra4 ra4 vss 30f
Cwrb0 rb0 vss 30f
Cwrb1 rb1 vss 30f
Cwrb2 rb2 vss 30f
Cwrb3 rb3 vss 30f
Cwrb4 rb4 vss 30f
* history nodes, ten switches each across the array
Cwch1p ch1p vss 60f
Cwch1n ch1n vss 60f
Cwch2p ch2p vss 60f
Cwch2n ch2n vss 60f
Cwch3p ch3p vss 60f
Cwch3n ch3n vss 60f
.ends kernel_wires

.subckt phase_wires p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b p2s1 p2s1_b p2s0 p2s0_b p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b vss
* each gated phase runs to eight switches across the array
Cwp0s1 p0s1 vss 50f
Cwp0s1b p0s1_b vss 50f
Cwp0s0 p0s0 vss 50f
Cwp0s0b p0s0_b vss 50f
Cwp1s1 p1s1 vss 50f
Cwp1s1b p1s1_b vss 50f
Cwp1s0 p1s0 vss 50f
Cwp1s0b p1s0_b vss 50f
Cwp2s1 p2s1 vss 50f
Cwp2s1b p2s1_b vss 50f
Cwp2s0 p2s0 vss 50f
Cwp2s0b p2s0_b vss 50f
Cwp3s1 p3s1 vss 50f
Cwp3s1b p3s1_b vss 50f
Cwp3s0 p3s0 vss 50f
Cwp3s0b p3s0_b vss 50f
Cwp4s1 p4s1 vss 50f
Cwp4s1b p4s1_b vss 50f
Cwp4s0 p4s0 vss 50f
Cwp4s0b p4s0_b vss 50f
.ends phase_wires
