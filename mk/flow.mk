# Wake-up sequencer through the stock flow, into build/flow, and its gate-level netlist for LVS

FLOW_RESULTS := build/flow/orfs/results/sky130hd/wake_sequencer/base
FLOW_SOURCES := rtl/wake_sequencer.sv flow/config.mk flow/constraint.sdc flow/run_flow.sh $(wildcard flow/*.tcl)

.PHONY: flow

flow: $(FLOW_RESULTS)/6_final.def

# Each change reruns the whole flow in an empty folder, so that no step is reused from a stale run
$(FLOW_RESULTS)/6_final.def: $(FLOW_SOURCES) scripts/route_violations.tcl
	rm -rf build/flow
	sh flow/run_flow.sh build/flow
	@test -s $@

$(FLOW_RESULTS)/6_final.v: $(FLOW_RESULTS)/6_final.def
	@test -s $@

# The final netlist leaves out the tap and fill cells, which hold no devices
build/flow/wake_sequencer.spice: scripts/verilog_to_spice.tcl $(FLOW_RESULTS)/6_final.v
	tclsh $< $(FLOW_RESULTS)/6_final.v $(SEQUENCER_KIT_SPICE) > $@.tmp
	mv $@.tmp $@

# The macro's schematic: its top, the routed sequencer, and the analog level with its blocks
build/netlist/erdgilbertmixer.spice: spice/erdgilbertmixer.spice build/flow/wake_sequencer.spice \
    build/netlist/mixer_analog.spice build/netlist/mixer_core.spice build/netlist/lo_limiter.spice \
    build/netlist/bias_mirror.spice
	@mkdir -p build/netlist
	cat $^ > $@

netlist: build/netlist/erdgilbertmixer.spice
