# wake_sequencer: 40 MHz CLK, PD asynchronous

current_design wake_sequencer

set period 25.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Power-down
# PD clears every register and holds the OR clock gate high, whenever it comes.
# At its release only the first synchroniser stage has a D of 1, so the clears
# need a bound on their delay but no clock relation, and removal is moot.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# Enables
# The analog blocks take them asynchronously; a bound keeps the drivers short
set_max_delay 5.0 -ignore_clock_latency -to [get_ports {BIAS_EN LO_EN IF_EN READY}]
set_false_path -hold -to [get_ports {BIAS_EN LO_EN IF_EN READY}]
