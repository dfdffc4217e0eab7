current_design sequencer
create_clock -name clk -period 6.2500 [get_ports {clk}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9700
set_timing_derate -net_delay -late 1.0300
