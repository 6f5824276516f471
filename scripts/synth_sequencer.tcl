# Yosys script: wake_sequencer to sky130_fd_sc_hd cells (yosys -c)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/seq

read_liberty -lib $liberty
read_slang rtl/wake_sequencer.sv
hierarchy -check -top wake_sequencer
synth -flatten -top wake_sequencer

# Mapping
# Power-domain and probe cells stay out, as in the stock flow.
dfflibmap -liberty $liberty
opt
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# Ties and port buffers
# READY and IF_EN come from one flip-flop. A buffer on READY gives each port its
# own net, which the SPICE subcircuit needs.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X o:*
opt_clean -purge

# Register count
# Each flip-flop leaks about 20 nA at the fast hot corner in power-down, and the
# start-state test in tests/sequencer covers exactly nine register bits.
select -assert-count 9 t:sky130_fd_sc_hd__df*
select -assert-none t:\$*
check -assert

tee -o $out/wake_sequencer.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/wake_sequencer.v
