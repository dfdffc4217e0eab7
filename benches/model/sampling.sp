model sampling: sampling gates and ADC sampler on replayed edges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness.spice
* each gate line and the ADC's track, one pulse each, replayed from the clock run
.include replay.spice
* rotating node, the follower's output level and the record's length
.param c_node=1.24p vout_cm=1.1 stop=18.5n
.param step=2.5m
.csparam tran_stop={stop}

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vcm cm 0 {vdd/3}

* a pair of sampling gates on one line: nodes held a step apart about vcm, sources
* at vcm (source=0) or at the same step
.subckt gate_pair line line_b cm vdd vss p n source=0 cnode=1p
Vsp sp cm {source}
Rsp sp ip 2500
Xp ip p line line_b vdd vss sample_tg
Cp p vss {cnode}
Vsn cm sn {source}
Rsn sn in 2500
Xn in n line line_b vdd vss sample_tg
Cn n vss {cnode}
.ends gate_pair

Xhold_p0s0 p0s0 p0s0_b cm vdd 0 hold_p0s0_p hold_p0s0_n gate_pair source=0 cnode={c_node}
Xlevel_p0s0 p0s0 p0s0_b cm vdd 0 level_p0s0_p level_p0s0_n gate_pair source={step} cnode={c_node}
Xhold_p1s0 p1s0 p1s0_b cm vdd 0 hold_p1s0_p hold_p1s0_n gate_pair source=0 cnode={c_node}
Xlevel_p1s0 p1s0 p1s0_b cm vdd 0 level_p1s0_p level_p1s0_n gate_pair source={step} cnode={c_node}
Xhold_p2s0 p2s0 p2s0_b cm vdd 0 hold_p2s0_p hold_p2s0_n gate_pair source=0 cnode={c_node}
Xlevel_p2s0 p2s0 p2s0_b cm vdd 0 level_p2s0_p level_p2s0_n gate_pair source={step} cnode={c_node}
Xhold_p3s0 p3s0 p3s0_b cm vdd 0 hold_p3s0_p hold_p3s0_n gate_pair source=0 cnode={c_node}
Xlevel_p3s0 p3s0 p3s0_b cm vdd 0 level_p3s0_p level_p3s0_n gate_pair source={step} cnode={c_node}
Xhold_p4s0 p4s0 p4s0_b cm vdd 0 hold_p4s0_p hold_p4s0_n gate_pair source=0 cnode={c_node}
Xlevel_p4s0 p4s0 p4s0_b cm vdd 0 level_p4s0_p level_p4s0_n gate_pair source={step} cnode={c_node}
Xhold_p0s1 p0s1 p0s1_b cm vdd 0 hold_p0s1_p hold_p0s1_n gate_pair source=0 cnode={c_node}
Xlevel_p0s1 p0s1 p0s1_b cm vdd 0 level_p0s1_p level_p0s1_n gate_pair source={step} cnode={c_node}
Xhold_p1s1 p1s1 p1s1_b cm vdd 0 hold_p1s1_p hold_p1s1_n gate_pair source=0 cnode={c_node}
Xlevel_p1s1 p1s1 p1s1_b cm vdd 0 level_p1s1_p level_p1s1_n gate_pair source={step} cnode={c_node}
Xhold_p2s1 p2s1 p2s1_b cm vdd 0 hold_p2s1_p hold_p2s1_n gate_pair source=0 cnode={c_node}
Xlevel_p2s1 p2s1 p2s1_b cm vdd 0 level_p2s1_p level_p2s1_n gate_pair source={step} cnode={c_node}
Xhold_p3s1 p3s1 p3s1_b cm vdd 0 hold_p3s1_p hold_p3s1_n gate_pair source=0 cnode={c_node}
Xlevel_p3s1 p3s1 p3s1_b cm vdd 0 level_p3s1_p level_p3s1_n gate_pair source={step} cnode={c_node}
Xhold_p4s1 p4s1 p4s1_b cm vdd 0 hold_p4s1_p hold_p4s1_n gate_pair source=0 cnode={c_node}
Xlevel_p4s1 p4s1 p4s1_b cm vdd 0 level_p4s1_p level_p4s1_n gate_pair source={step} cnode={c_node}

* ADC samplers tracking a step about the follower's output level
Vs_adc_p s_adc_p 0 {vout_cm+step}
X_adc_p s_adc_p track adc_p vdrv 0 adc_sampler
Vs_adc_n s_adc_n 0 {vout_cm-step}
X_adc_n s_adc_n track adc_n vdrv 0 adc_sampler

.ic v(hold_p0s0_p)={vdd/3+step} v(hold_p0s0_n)={vdd/3-step}
+ v(level_p0s0_p)={vdd/3+step} v(level_p0s0_n)={vdd/3-step}
+ v(hold_p1s0_p)={vdd/3+step} v(hold_p1s0_n)={vdd/3-step}
+ v(level_p1s0_p)={vdd/3+step} v(level_p1s0_n)={vdd/3-step}
+ v(hold_p2s0_p)={vdd/3+step} v(hold_p2s0_n)={vdd/3-step}
+ v(level_p2s0_p)={vdd/3+step} v(level_p2s0_n)={vdd/3-step}
+ v(hold_p3s0_p)={vdd/3+step} v(hold_p3s0_n)={vdd/3-step}
+ v(level_p3s0_p)={vdd/3+step} v(level_p3s0_n)={vdd/3-step}
+ v(hold_p4s0_p)={vdd/3+step} v(hold_p4s0_n)={vdd/3-step}
+ v(level_p4s0_p)={vdd/3+step} v(level_p4s0_n)={vdd/3-step}
+ v(hold_p0s1_p)={vdd/3+step} v(hold_p0s1_n)={vdd/3-step}
+ v(level_p0s1_p)={vdd/3+step} v(level_p0s1_n)={vdd/3-step}
+ v(hold_p1s1_p)={vdd/3+step} v(hold_p1s1_n)={vdd/3-step}
+ v(level_p1s1_p)={vdd/3+step} v(level_p1s1_n)={vdd/3-step}
+ v(hold_p2s1_p)={vdd/3+step} v(hold_p2s1_n)={vdd/3-step}
+ v(level_p2s1_p)={vdd/3+step} v(level_p2s1_n)={vdd/3-step}
+ v(hold_p3s1_p)={vdd/3+step} v(hold_p3s1_n)={vdd/3-step}
+ v(level_p3s1_p)={vdd/3+step} v(level_p3s1_n)={vdd/3-step}
+ v(hold_p4s1_p)={vdd/3+step} v(hold_p4s1_n)={vdd/3-step}
+ v(level_p4s1_p)={vdd/3+step} v(level_p4s1_n)={vdd/3-step}
+ v(adc_p)={vout_cm+step} v(adc_n)={vout_cm-step}

.control
set num_threads=1
option klu
save v(hold_p0s0_p) v(hold_p0s0_n) v(level_p0s0_p) v(level_p0s0_n) v(hold_p1s0_p) v(hold_p1s0_n) v(level_p1s0_p) v(level_p1s0_n) v(hold_p2s0_p) v(hold_p2s0_n) v(level_p2s0_p) v(level_p2s0_n) v(hold_p3s0_p) v(hold_p3s0_n) v(level_p3s0_p) v(level_p3s0_n) v(hold_p4s0_p) v(hold_p4s0_n) v(level_p4s0_p) v(level_p4s0_n) v(hold_p0s1_p) v(hold_p0s1_n) v(level_p0s1_p) v(level_p0s1_n) v(hold_p1s1_p) v(hold_p1s1_n) v(level_p1s1_p) v(level_p1s1_n) v(hold_p2s1_p) v(hold_p2s1_n) v(level_p2s1_p) v(level_p2s1_n) v(hold_p3s1_p) v(hold_p3s1_n) v(level_p3s1_p) v(level_p3s1_n) v(hold_p4s1_p) v(hold_p4s1_n) v(level_p4s1_p) v(level_p4s1_n) v(adc_p) v(adc_n)
tran 10p $&tran_stop
set wr_singlescale
set wr_vecnames
wrdata sampling.dat v(hold_p0s0_p) v(hold_p0s0_n) v(level_p0s0_p) v(level_p0s0_n) v(hold_p1s0_p) v(hold_p1s0_n) v(level_p1s0_p) v(level_p1s0_n) v(hold_p2s0_p) v(hold_p2s0_n) v(level_p2s0_p) v(level_p2s0_n) v(hold_p3s0_p) v(hold_p3s0_n) v(level_p3s0_p) v(level_p3s0_n) v(hold_p4s0_p) v(hold_p4s0_n) v(level_p4s0_p) v(level_p4s0_n) v(hold_p0s1_p) v(hold_p0s1_n) v(level_p0s1_p) v(level_p0s1_n) v(hold_p1s1_p) v(hold_p1s1_n) v(level_p1s1_p) v(level_p1s1_n) v(hold_p2s1_p) v(hold_p2s1_n) v(level_p2s1_p) v(level_p2s1_n) v(hold_p3s1_p) v(hold_p3s1_n) v(level_p3s1_p) v(level_p3s1_n) v(hold_p4s1_p) v(hold_p4s1_n) v(level_p4s1_p) v(level_p4s1_n) v(adc_p) v(adc_n)
rusage all
.endc
.end
