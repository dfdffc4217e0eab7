follower: source follower on its bias mirror, tone linearity, operating point and power-down
* supplies, split to read each current
Vdd vdd 0 {vdd}
Vdf vddf 0 {vdd}
Vdg vddg 0 {vdd}
Vref vref 0 {vdd}
Ven bias_en 0 {vdd}

* 10 uA reference, sunk by an NMOS mirror
Iref vref rg 10u
XR1 rg rg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR2 ibias rg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB ibias bias_en vbp vdd 0 bias_mirror

* source: vdd/3 plus 80 mVpp at 500 kHz, 2.5 kOhm
Vsig src 0 DC {vdd/3} AC 1 SIN({vdd/3} 0.04 500k)
Rsrc src in 2.5k
XF in out vbp vddf 0 follower

* the second half, quiet
Vcm2 in2 0 {vdd/3}
XG in2 out2 vbp vddg 0 follower

* ADC sampler, 1 pF tracking for half of each 32 MHz period and reset to vdd/2 between
Vclk clk 0 PULSE(0 1 0 0.1n 0.1n 15.525n 31.25n)
Vrst vrst 0 {vdd/2}
Strack out smp clk 0 track
Sreset smp vrst 0 clk reset
Csmp smp 0 1p
.model track sw vt=0.5 vh=0 ron=100 roff=1e12
.model reset sw vt=-0.5 vh=0 ron=100 roff=1e12

.control
set num_threads=1
option reltol=1e-5

* input capacitance at 1 MHz
ac lin 1 1meg 1meg
let yin = (v(src)-v(in))/2500/v(in)
let cin_ff = imag(yin)/(2*pi*1e6)*1e15
echo "cin_ff = $&cin_ff"

* tone over four periods after 2 us, the last point left out
tran 0.5n 9.9995u 2u 0.5n
linearize v(out) v(in) i(vdf) v(vdd)
let npts = length(time)
let phase = 2*pi*500e3*time
let a1 = 2*mean(v(out)*cos(phase))
let b1 = 2*mean(v(out)*sin(phase))
let a2 = 2*mean(v(out)*cos(2*phase))
let b2 = 2*mean(v(out)*sin(2*phase))
let a3 = 2*mean(v(out)*cos(3*phase))
let b3 = 2*mean(v(out)*sin(3*phase))
let c1 = 2*mean(v(in)*cos(phase))
let d1 = 2*mean(v(in)*sin(phase))
let out1 = sqrt(a1*a1+b1*b1)
let in1 = sqrt(c1*c1+d1*d1)
let gain = out1/in1
let hd2_dbc = 20*log10(sqrt(a2*a2+b2*b2)/out1)
let hd3_dbc = 20*log10(sqrt(a3*a3+b3*b3)/out1)
let vout_cm_v = mean(v(out))
let isrc_ua = -mean(i(vdf))*1e6
let vsd_src_v = mean(v(vdd))-vout_cm_v
echo "points = $&npts"
echo "gain = $&gain"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "vout_cm_v = $&vout_cm_v"
echo "isrc_ua = $&isrc_ua"
echo "vsd_src_v = $&vsd_src_v"

* power-down with the reference still sinking
alter Ven dc = 0
op
let off_na = -(i(vdd)+i(vdf)+i(vdg))*1e9
echo "off_na = $&off_na"
.endc
.end
