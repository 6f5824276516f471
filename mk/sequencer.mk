# Wake-up sequencer: Icarus tests, d_cosim image and gate-level SPICE

SEQUENCER_RTL := rtl/wake_sequencer.sv
SEQUENCER_TESTS := timeline reset start_states wake_model
SEQUENCER_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: sequencer-test

# Every test runs, and the target fails if any of them failed
sequencer-test: $(SEQUENCER_TESTS:%=build/seq/%_tb.vvp)
	@status=0; \
	for test in $(SEQUENCER_TESTS); do \
	  vvp -n build/seq/$${test}_tb.vvp > build/seq/$${test}.log 2>&1 || status=1; \
	  cat build/seq/$${test}.log; \
	done; \
	tclsh tests/sequencer/verilog_to_spice.test || status=1; \
	exit $$status

build/seq/%_tb.vvp: tests/sequencer/%_tb.sv $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# The bench around the real-number model
build/seq/wake_model_tb.vvp: tests/sequencer/wake_model_tb.sv $(SEQUENCER_RTL) model/mixer_rn.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/seq/wake_sequencer.vvp: $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s wake_sequencer -o $@ $<

build/seq/wake_sequencer.v: scripts/synth_sequencer.tcl $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	yosys -q -l build/seq/synth.log -c $<

build/seq/wake_sequencer.spice: scripts/verilog_to_spice.tcl build/seq/wake_sequencer.v
	tclsh $< build/seq/wake_sequencer.v $(SEQUENCER_KIT_SPICE) > $@.tmp
	mv $@.tmp $@

# The d_cosim bench and the gate-level decks need both
all: build/seq/wake_sequencer.vvp build/seq/wake_sequencer.spice
