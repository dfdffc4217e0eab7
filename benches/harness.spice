* bench parts around muniir: clock driver, ADC sampler, reference sink

.subckt bench_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_inv

* clock source edges of 100 ps, sharpened by two inverters
.subckt clock_driver in out vdd vss
X1 in mid vdd vss bench_inv
X2 mid out vdd vss bench_inv
.ends clock_driver

* 1 pF ADC sampler: kit transmission gate and MIM, tracks while track is high
.subckt adc_sampler in track hold vdd vss
X1 track track_b vdd vss bench_inv
XMN in track hold vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP in track_b hold vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC hold vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
.ends adc_sampler

* 10 uA reference sink with a real compliance, on through power-down
.subckt ref_sink out vss
Iref vss diode 10u
XMD diode diode vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM out diode vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ref_sink
