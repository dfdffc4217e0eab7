model tones: kernel and followers on the clock run's gate timing, three-tone transient
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice
* The 20 gate lines are pulse sources at each line's width, delay and edges from the
* clock run at this corner, written there by muniir/model_runs.py. The clock
* generator would set the time step and cost seven times as much, and the model
* takes nothing from it but that timing.
.include phases.spice
* mode 1 is the 1 MHz mode (mode gates on); the tones and the record follow the mode
.param mode=1
.param emf=0.005
.param f1=250k f2=1meg f3=2meg
.param ph1=0.00 ph2=3.53 ph3=1.57
.param settle=1.5u window=1u
* the record starts two samples ahead of the fit window and ends two slots after it
.param record_from={settle-62.5e-9}
.csparam stop={settle+window+12.5e-9}
.csparam start={record_from}

Vdd vdd 0 {vdd}
* bench drivers on their own supply
Vdrv vdrv 0 {vdd}
Xref ibias 0 ref_sink

* source common mode from a bench divider at a third of the supply, also the kernel's vcm
Rcmt vdrv cm 2k
Rcmb cm 0 1k

* three 10 mVpp differential tones
Bsrcp srcp cm V = 0.5*({emf}*sin(2*pi*{f1}*time + {ph1}) + {emf}*sin(2*pi*{f2}*time + {ph2}) + {emf}*sin(2*pi*{f3}*time + {ph3}))
Bsrcn srcn cm V = -(V(srcp) - V(cm))
Rsp srcp vinp 2500
Rsn srcn vinn 2500

* ADC track at 32 MHz, as in the clock run. No 160 MHz clock is simulated here:
* nothing in this deck runs on it, and its pulse corners and driver would cost a
* third of the run (the gains move by less than 0.006 dB without them).
Vtrk trk_src 0 pulse(0 {vdd} 2n 100p 100p 15.425n 31.25n)
Xtrkdrv trk_src track vdrv 0 clock_driver

* precharge and pair shorts held off, mode gates on where mode is 1
Vpre pre 0 0
Vpre_b pre_b 0 {vdd}
Vshort short 0 0
Vshort_b short_b 0 {vdd}
Vmode mode 0 {mode*vdd}
Vmode_b mode_b 0 {(1-mode)*vdd}

Xker vinp vinn ch3p ch3n p0s1 p0s1_b p0s0 p0s0_b p1s1 p1s1_b p1s0 p1s0_b p2s1 p2s1_b p2s0 p2s0_b
+ p3s1 p3s1_b p3s0 p3s0_b p4s1 p4s1_b p4s0 p4s0_b pre pre_b short short_b mode mode_b cm vdd 0 kernel

* followers on the bias mirror, bias held on
Ven bias_en 0 {vdd}
Xbias ibias bias_en vbp vdd 0 bias_mirror
Xbufp ch3p voutp vbp vdd 0 follower
Xbufn ch3n voutn vbp vdd 0 follower
Xadcp voutp track holdp vdrv 0 adc_sampler
Xadcn voutn track holdn vdrv 0 adc_sampler

* History, switched and rotating nodes start at vcm, so no precharge is simulated.
* A parked switched part keeps its vcm.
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
save v(p4s0) v(p4s1) v(track) v(holdp) v(holdn) v(ch3p) v(ch3n) v(voutp) v(voutn)
tran 1n $&stop $&start
set wr_singlescale
set wr_vecnames
wrdata tones.dat v(p4s0) v(p4s1) v(track) v(holdp) v(holdn) v(ch3p) v(ch3n) v(voutp) v(voutn)
rusage all
.endc
.end
