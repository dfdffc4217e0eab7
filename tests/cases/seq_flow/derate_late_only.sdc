current_design sequencer
create_clock -name clk -period 6.2500 [get_ports {clk}]
set_timing_derate -late 1.0500
