current_design sequencer
create_clock -name clk -period 6.2500 [get_ports {clk}]
set_load -pin_load 0.0600 [get_ports {ready}]
