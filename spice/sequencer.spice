* Wake sequencer in Icarus behind its clock gate, bridges and pin drivers

.subckt sequencer clk rst_n en bw clk_on run short short_b pre pre_b div_en bias_en ready wide mode vdd vss

* clock gate
xgate clk en clk_on vdd vss clock_enable

* pins into the digital model
ain [%vd(clk_on vss) %vd(rst_n vss) %vd(en vss) %vd(bw vss)] [clk_d rst_n_d en_d bw_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p input_load=0

* the sequencer RTL in Icarus, from make rtl
* signoff puts the project's root in place of $ROOT, in included files too.
asequencer [clk_d rst_n_d en_d bw_d] [run_d short_d pre_d div_en_d bias_en_d ready_d wide_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=50p

* bridges, inverted to suit the drivers
* The dac_bridge defaults (1.0 V, 1 ns edges) would half-drive the inverters, so every level and edge is set here.
aout [~run_d ~short_d short_d ~pre_d pre_d ~div_en_d ~bias_en_d ~ready_d ~wide_d wide_d]
+ [%vd(run_x vss) %vd(short_x vss) %vd(short_b_x vss) %vd(pre_x vss) %vd(pre_b_x vss)
+ %vd(div_en_x vss) %vd(bias_en_x vss) %vd(ready_x vss) %vd(wide_x vss) %vd(mode_x vss)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* pin drivers
xrun run_x run vdd vss bridge_inv
xshort short_x short vdd vss bridge_inv
xshort_b short_b_x short_b vdd vss bridge_inv
xpre pre_x pre vdd vss bridge_inv
xpre_b pre_b_x pre_b vdd vss bridge_inv
xdiv_en div_en_x div_en vdd vss bridge_inv
xbias_en bias_en_x bias_en vdd vss bridge_inv
xready ready_x ready vdd vss bridge_inv
* the history's mode gates: mode is on in the 1 MHz mode and in every precharge
xwide wide_x wide vdd vss bridge_inv
xmode mode_x mode vdd vss bridge_inv

.ends
