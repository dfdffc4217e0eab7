* muniir kernel: charge-rotating IIR, five rotating pairs cross-swapped every journey

* rotating capacitor, two MIM units of 16.8 um (0.58 pF each at tt), the smallest that
* still covers the phase lines
.subckt rotating_cap top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8
.ends rotating_cap

* history capacitor, fixed part: 10 units of 22.5 um (1.03 pF each at tt) on the
* history node, the whole history in the 2 MHz mode; the unit's size centres both
* modes on the extraction
.subckt history_fixed top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC3 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC4 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC5 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC6 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC7 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC8 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC9 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
.ends history_fixed

* history capacitor, switched part: 11 units behind the mode gate, so that both parts
* set 1.0 MHz at tt in the 1 MHz mode
.subckt history_switched top bot
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC3 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC4 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC5 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC6 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC7 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC8 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC9 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XC10 top bot sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
.ends history_switched

.subckt kernel vinp vinn ch3p ch3n
+ p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b p2s1 p2s1_b p2s0 p2s0_b
+ p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b
+ pre pre_b short short_b mode mode_b vcm vdd vss

* Pair k is in stage (t - k) mod 5 in slot t. Ak samples vinp and shares with the
* p half in a journey that starts with S high, and the n half in the next one. Where
* k + j >= 5 the journey has crossed the flip of S, so the gate takes the other S.

* pair 0
Xsa0p vinp ra0 p0s1 p0s1_b vdd vss sample_tg
Xsa0n vinn ra0 p0s0 p0s0_b vdd vss sample_tg
Xha01p ra0 ch1p p1s1 p1s1_b vdd vss share_tg
Xha01n ra0 ch1n p1s0 p1s0_b vdd vss share_tg
Xha02p ra0 ch2p p2s1 p2s1_b vdd vss share_tg
Xha02n ra0 ch2n p2s0 p2s0_b vdd vss share_tg
Xha03p ra0 ch3p p3s1 p3s1_b vdd vss share_tg
Xha03n ra0 ch3n p3s0 p3s0_b vdd vss share_tg
Xca0 ra0 vss rotating_cap
Xsb0p vinp rb0 p0s0 p0s0_b vdd vss sample_tg
Xsb0n vinn rb0 p0s1 p0s1_b vdd vss sample_tg
Xhb01p rb0 ch1p p1s0 p1s0_b vdd vss share_tg
Xhb01n rb0 ch1n p1s1 p1s1_b vdd vss share_tg
Xhb02p rb0 ch2p p2s0 p2s0_b vdd vss share_tg
Xhb02n rb0 ch2n p2s1 p2s1_b vdd vss share_tg
Xhb03p rb0 ch3p p3s0 p3s0_b vdd vss share_tg
Xhb03n rb0 ch3n p3s1 p3s1_b vdd vss share_tg
Xcb0 rb0 vss rotating_cap

* pair 1
Xsa1p vinp ra1 p1s1 p1s1_b vdd vss sample_tg
Xsa1n vinn ra1 p1s0 p1s0_b vdd vss sample_tg
Xha11p ra1 ch1p p2s1 p2s1_b vdd vss share_tg
Xha11n ra1 ch1n p2s0 p2s0_b vdd vss share_tg
Xha12p ra1 ch2p p3s1 p3s1_b vdd vss share_tg
Xha12n ra1 ch2n p3s0 p3s0_b vdd vss share_tg
Xha13p ra1 ch3p p4s1 p4s1_b vdd vss share_tg
Xha13n ra1 ch3n p4s0 p4s0_b vdd vss share_tg
Xca1 ra1 vss rotating_cap
Xsb1p vinp rb1 p1s0 p1s0_b vdd vss sample_tg
Xsb1n vinn rb1 p1s1 p1s1_b vdd vss sample_tg
Xhb11p rb1 ch1p p2s0 p2s0_b vdd vss share_tg
Xhb11n rb1 ch1n p2s1 p2s1_b vdd vss share_tg
Xhb12p rb1 ch2p p3s0 p3s0_b vdd vss share_tg
Xhb12n rb1 ch2n p3s1 p3s1_b vdd vss share_tg
Xhb13p rb1 ch3p p4s0 p4s0_b vdd vss share_tg
Xhb13n rb1 ch3n p4s1 p4s1_b vdd vss share_tg
Xcb1 rb1 vss rotating_cap

* pair 2
Xsa2p vinp ra2 p2s1 p2s1_b vdd vss sample_tg
Xsa2n vinn ra2 p2s0 p2s0_b vdd vss sample_tg
Xha21p ra2 ch1p p3s1 p3s1_b vdd vss share_tg
Xha21n ra2 ch1n p3s0 p3s0_b vdd vss share_tg
Xha22p ra2 ch2p p4s1 p4s1_b vdd vss share_tg
Xha22n ra2 ch2n p4s0 p4s0_b vdd vss share_tg
Xha23p ra2 ch3p p0s0 p0s0_b vdd vss share_tg
Xha23n ra2 ch3n p0s1 p0s1_b vdd vss share_tg
Xca2 ra2 vss rotating_cap
Xsb2p vinp rb2 p2s0 p2s0_b vdd vss sample_tg
Xsb2n vinn rb2 p2s1 p2s1_b vdd vss sample_tg
Xhb21p rb2 ch1p p3s0 p3s0_b vdd vss share_tg
Xhb21n rb2 ch1n p3s1 p3s1_b vdd vss share_tg
Xhb22p rb2 ch2p p4s0 p4s0_b vdd vss share_tg
Xhb22n rb2 ch2n p4s1 p4s1_b vdd vss share_tg
Xhb23p rb2 ch3p p0s1 p0s1_b vdd vss share_tg
Xhb23n rb2 ch3n p0s0 p0s0_b vdd vss share_tg
Xcb2 rb2 vss rotating_cap

* pair 3
Xsa3p vinp ra3 p3s1 p3s1_b vdd vss sample_tg
Xsa3n vinn ra3 p3s0 p3s0_b vdd vss sample_tg
Xha31p ra3 ch1p p4s1 p4s1_b vdd vss share_tg
Xha31n ra3 ch1n p4s0 p4s0_b vdd vss share_tg
Xha32p ra3 ch2p p0s0 p0s0_b vdd vss share_tg
Xha32n ra3 ch2n p0s1 p0s1_b vdd vss share_tg
Xha33p ra3 ch3p p1s0 p1s0_b vdd vss share_tg
Xha33n ra3 ch3n p1s1 p1s1_b vdd vss share_tg
Xca3 ra3 vss rotating_cap
Xsb3p vinp rb3 p3s0 p3s0_b vdd vss sample_tg
Xsb3n vinn rb3 p3s1 p3s1_b vdd vss sample_tg
Xhb31p rb3 ch1p p4s0 p4s0_b vdd vss share_tg
Xhb31n rb3 ch1n p4s1 p4s1_b vdd vss share_tg
Xhb32p rb3 ch2p p0s1 p0s1_b vdd vss share_tg
Xhb32n rb3 ch2n p0s0 p0s0_b vdd vss share_tg
Xhb33p rb3 ch3p p1s1 p1s1_b vdd vss share_tg
Xhb33n rb3 ch3n p1s0 p1s0_b vdd vss share_tg
Xcb3 rb3 vss rotating_cap

* pair 4
Xsa4p vinp ra4 p4s1 p4s1_b vdd vss sample_tg
Xsa4n vinn ra4 p4s0 p4s0_b vdd vss sample_tg
Xha41p ra4 ch1p p0s0 p0s0_b vdd vss share_tg
Xha41n ra4 ch1n p0s1 p0s1_b vdd vss share_tg
Xha42p ra4 ch2p p1s0 p1s0_b vdd vss share_tg
Xha42n ra4 ch2n p1s1 p1s1_b vdd vss share_tg
Xha43p ra4 ch3p p2s0 p2s0_b vdd vss share_tg
Xha43n ra4 ch3n p2s1 p2s1_b vdd vss share_tg
Xca4 ra4 vss rotating_cap
Xsb4p vinp rb4 p4s0 p4s0_b vdd vss sample_tg
Xsb4n vinn rb4 p4s1 p4s1_b vdd vss sample_tg
Xhb41p rb4 ch1p p0s1 p0s1_b vdd vss share_tg
Xhb41n rb4 ch1n p0s0 p0s0_b vdd vss share_tg
Xhb42p rb4 ch2p p1s1 p1s1_b vdd vss share_tg
Xhb42n rb4 ch2n p1s0 p1s0_b vdd vss share_tg
Xhb43p rb4 ch3p p2s1 p2s1_b vdd vss share_tg
Xhb43n rb4 ch3n p2s0 p2s0_b vdd vss share_tg
Xcb4 rb4 vss rotating_cap

* history capacitors: the fixed part on the node, the switched part behind a mode
* gate that is on in the 1 MHz mode and in every precharge, so the parked part
* starts each wake at vcm
Xch1p ch1p vss history_fixed
Xch1p_sw ch1p_sw vss history_switched
Xmode1p ch1p ch1p_sw mode mode_b vdd vss mode_tg
Xch1n ch1n vss history_fixed
Xch1n_sw ch1n_sw vss history_switched
Xmode1n ch1n ch1n_sw mode mode_b vdd vss mode_tg
Xch2p ch2p vss history_fixed
Xch2p_sw ch2p_sw vss history_switched
Xmode2p ch2p ch2p_sw mode mode_b vdd vss mode_tg
Xch2n ch2n vss history_fixed
Xch2n_sw ch2n_sw vss history_switched
Xmode2n ch2n ch2n_sw mode mode_b vdd vss mode_tg
Xch3p ch3p vss history_fixed
Xch3p_sw ch3p_sw vss history_switched
Xmode3p ch3p ch3p_sw mode mode_b vdd vss mode_tg
Xch3n ch3n vss history_fixed
Xch3n_sw ch3n_sw vss history_switched
Xmode3n ch3n ch3n_sw mode mode_b vdd vss mode_tg

* pair shorts in power-down
Xshort1 ch1p ch1n short short_b vdd vss share_tg
Xshort2 ch2p ch2n short short_b vdd vss share_tg
Xshort3 ch3p ch3n short short_b vdd vss share_tg

* precharge to vcm
Xpre1p ch1p vcm pre pre_b vdd vss share_tg
Xpre1n ch1n vcm pre pre_b vdd vss share_tg
Xpre2p ch2p vcm pre pre_b vdd vss share_tg
Xpre2n ch2n vcm pre pre_b vdd vss share_tg
Xpre3p ch3p vcm pre pre_b vdd vss share_tg
Xpre3n ch3n vcm pre pre_b vdd vss share_tg
.ends kernel
