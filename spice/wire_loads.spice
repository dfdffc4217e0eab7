* estimated wire loads between blocks that are not drawn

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
