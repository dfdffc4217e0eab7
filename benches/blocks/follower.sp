follower: source follower on its bias mirror, tone linearity, output pole, noise, operating point and power-down
* supplies, split to read each current
Vdd vdd 0 {vdd}
Vdf vddf 0 {vdd}
Vdg vddg 0 {vdd}
Vdh vddh 0 {vdd}
Vref vref 0 {vdd}
Ven bias_en 0 {vdd}

* 10 uA reference, sunk by an NMOS mirror
Iref vref rg 10u
XR1 rg rg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR2 ibias rg 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB ibias bias_en vbp vdd 0 bias_mirror

* source: vdd/3 plus 80 mVpp at 500 kHz, 2.5 kOhm
* The source resistor is kept out of .noise, so that out against out2 carries
* the two followers' own noise alone.
Vsig src 0 DC {vdd/3} AC 1 SIN({vdd/3} 0.04 500k)
Rsrc src in 2.5k noisy=0
XF in out vbp vddf 0 follower

* the second half, quiet, with the ADC's 1 pF held on, for the pole, gm and noise
Vcm2 in2 0 DC {vdd/3} AC 0
XG in2 out2 vbp vddg 0 follower
XCadc2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Iinj 0 out2 DC 0 AC 0

* a third half at 135 mVpp, what each follower carries in the thd bench
Vsig3 src3 0 SIN({vdd/3} 0.0675 500k)
Rsrc3 src3 in3 2.5k
XH in3 out3 vbp vddh 0 follower

* ADC samplers, 1 pF tracking for half of each 32 MHz period and reset to vdd/2 between
Vclk clk 0 PULSE(0 1 0 0.1n 0.1n 15.525n 31.25n)
Vrst vrst 0 {vdd/2}
Strack out smp clk 0 track
Sreset smp vrst 0 clk reset
Csmp smp 0 1p
Strack3 out3 smp3 clk 0 track
Sreset3 smp3 vrst 0 clk reset
Csmp3 smp3 0 1p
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

* output pole of the quiet half, where its gain falls 3 dB below 100 kHz
alter Vsig acmag=0
alter Vcm2 acmag=1
ac dec 40 100k 1g
let h = mag(v(out2)/v(in2))
let h_low = h[0]
let pole_hz = -1
meas ac pole_hz when h=$&h_low/sqrt(2) fall=1
let pole_mhz = pole_hz/1e6
echo "pole_mhz = $&pole_mhz"
set pole_freq = "$&pole_hz"

* gm from the output admittance at 100 kHz, input held (body at source, so gds alone adds)
alter Vcm2 acmag=0
alter Iinj acmag=1
ac lin 1 100k 100k
let gm_ms = real(1/v(out2))*1e3
echo "gm_ms = $&gm_ms"

* Noise between the two outputs, halved in power for one follower: the mirror's
* noise is common to both halves and drops out, as it does in the macro. The
* density is taken at 1 MHz, the sweep's first point.
noise v(out,out2) Vcm2 dec 5 1meg 10meg
setplot previous
let noise_nv = onoise_spectrum[0]/sqrt(2)*1e9
echo "noise_nv = $&noise_nv"

* in-band density after the 32 MHz sampler folds it, S0 x coth(x) with x = pi fp / fs
let x = pi*$pole_freq/32e6
let folded_nv = noise_nv*sqrt(x*cosh(x)/sinh(x))
echo "folded_nv = $&folded_nv"

* tones over four periods after 2 us, the last point left out
tran 0.5n 9.9995u 2u 0.5n
linearize v(out) v(in) v(out3) v(in3) i(vdf) v(vdd)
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
let headroom_v = mean(v(vdd))-vout_cm_v
echo "points = $&npts"
echo "gain = $&gain"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "vout_cm_v = $&vout_cm_v"
echo "isrc_ua = $&isrc_ua"
echo "headroom_v = $&headroom_v"

* the 135 mVpp half: third harmonic and the current source's least headroom
let e1 = 2*mean(v(out3)*cos(phase))
let f1 = 2*mean(v(out3)*sin(phase))
let e3 = 2*mean(v(out3)*cos(3*phase))
let f3 = 2*mean(v(out3)*sin(3*phase))
let thd_hd3_dbc = 20*log10(sqrt(e3*e3+f3*f3)/sqrt(e1*e1+f1*f1))
let thd_headroom_v = mean(v(vdd))-vecmax(v(out3))
echo "thd_hd3_dbc = $&thd_hd3_dbc"
echo "thd_headroom_v = $&thd_headroom_v"

* power-down with the reference still sinking
alter Ven dc = 0
op
let off_na = -(i(vdd)+i(vdf)+i(vdg)+i(vdh))*1e9
echo "off_na = $&off_na"

* run statistics, read by muniir.cputime
rusage all
.endc
.end
