# sequencer: 160 MHz slot clock, outputs to the macro's bridge inverters

current_design sequencer

set async_inputs [get_ports {en rst_n bw}]

create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Each output drives one or two bridge inverters (pfet 12/0.18, nfet 5/0.15),
# about 30 fF of gate each, with their wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.06 [all_outputs]

# port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0.0 $async_inputs
set_input_delay {*}$outside -min 0.0 $async_inputs
set_output_delay {*}$outside -max 1.5 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# en and rst_n are asynchronous and only clear the wake synchroniser, which
# resynchronises their release. bw is asynchronous too. Its flop samples it
# on the edge that starts a wake and is not read until precharge ends, which
# leaves 40 cycles for a metastable sample to resolve. The bound covers the
# wires and gates from each pin to its flops.
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
