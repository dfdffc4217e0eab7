model clock: gated phases on the kernel's own switches, and the ADC's instant
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/clockgen.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/benches/harness.spice
.param mode=1

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vcm cm 0 {vdd/3}

* 160 MHz clock through the bench driver, as in benches/tones.sp
Vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
Xclkdrv clk_src clk vdrv 0 clock_driver

* run rises 0.35 ns after the third clk edge at half swing, as the sequencer's flop
* raises it, so that p4 falls in the slot that the ADC samples
Vrun run 0 pwl(0 0 13.9n 0 14n {vdd})
Xclk clk run p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b p2s1 p2s1_b p2s0 p2s0_b
+ p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b vdd 0 clockgen
Xphw p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b p2s1 p2s1_b p2s0 p2s0_b
+ p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b 0 phase_wires

* ADC track at 32 MHz
Vtrk trk_src 0 pulse(0 {vdd} 2n 100p 100p 15.425n 31.25n)
Xtrkdrv trk_src track vdrv 0 clock_driver

* precharge and pair shorts held off, mode gates on where mode is 1
Vpre pre 0 0
Vpre_b pre_b 0 {vdd}
Vshort short 0 0
Vshort_b short_b 0 {vdd}
Vmode mode 0 {mode*vdd}
Vmode_b mode_b 0 {(1-mode)*vdd}

* the kernel and the ADC samplers as the phase and track loads, held at vcm
Xker cm cm ch3p ch3n p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b p2s1 p2s1_b p2s0 p2s0_b
+ p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b pre pre_b short short_b mode mode_b cm vdd 0 kernel
Xadcp cm track holdp vdrv 0 adc_sampler
Xadcn cm track holdn vdrv 0 adc_sampler

.ic v(ch3p)={vdd/3} v(ch3n)={vdd/3}
+ v(xker.ch1p)={vdd/3} v(xker.ch1n)={vdd/3} v(xker.ch2p)={vdd/3} v(xker.ch2n)={vdd/3}
+ v(xker.ch1p_sw)={vdd/3} v(xker.ch1n_sw)={vdd/3} v(xker.ch2p_sw)={vdd/3}
+ v(xker.ch2n_sw)={vdd/3} v(xker.ch3p_sw)={vdd/3} v(xker.ch3n_sw)={vdd/3}
+ v(xker.ra0)={vdd/3} v(xker.rb0)={vdd/3} v(xker.ra1)={vdd/3} v(xker.rb1)={vdd/3}
+ v(xker.ra2)={vdd/3} v(xker.rb2)={vdd/3} v(xker.ra3)={vdd/3} v(xker.rb3)={vdd/3}
+ v(xker.ra4)={vdd/3} v(xker.rb4)={vdd/3}

.control
set num_threads=1
option klu
save v(clk) v(track) v(p0s0) v(p0s0_b) v(p1s0) v(p1s0_b) v(p2s0) v(p2s0_b) v(p3s0) v(p3s0_b) v(p4s0) v(p4s0_b) v(p0s1) v(p0s1_b) v(p1s1) v(p1s1_b) v(p2s1) v(p2s1_b) v(p3s1) v(p3s1_b) v(p4s1) v(p4s1_b)
* Two whole periods after the first journey. At a 50 ps step, width, delay and edges
* come within 11 ps of a 20 ps run at tt. The tone run's 1 ns step puts p4 about 45 ps later.
tran 0.05n 188.55n 50.05n
set wr_singlescale
set wr_vecnames
wrdata clockgen.dat v(clk) v(track) v(p0s0) v(p0s0_b) v(p1s0) v(p1s0_b) v(p2s0) v(p2s0_b) v(p3s0) v(p3s0_b) v(p4s0) v(p4s0_b) v(p0s1) v(p0s1_b) v(p1s1) v(p1s1_b) v(p2s1) v(p2s1_b) v(p3s1) v(p3s1_b) v(p4s1) v(p4s1_b)
rusage all
.endc
.end
