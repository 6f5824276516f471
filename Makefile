# erdgilbertmixer build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := gm_stage switch_quad load_cmfb cmfb_amp lo_limiter bias_mirror
CORE_LEAVES := gm_stage switch_quad load_cmfb cmfb_amp
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/mixer_core.spice build/netlist/mixer_analog.spice

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test unit signoff demo clean

all: netlist layout extract

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem yet
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; set undo_type memory" \
	  -n -s -q --no_x -o build/netlist $<
	@test -s $@

# The drawn core's schematic: its four leaves and the level that joins them
build/netlist/mixer_core.spice: $(CORE_LEAVES:%=build/netlist/%.spice) spice/mixer_core.spice
	cat $^ > $@

# The analog level instantiates its blocks, which come from their own netlists or the kit
build/netlist/mixer_analog.spice: spice/mixer_analog.spice
	@mkdir -p build/netlist
	cp $< $@

-include $(wildcard mk/*.mk)

# Tcl measurement tests, sequencer tests, then sign-off of every configuration
test: unit signoff

unit: all
	tclsh tests/measure.test
	tclsh tests/loopgain.test
	tclsh tests/merge_fingers.test
	tclsh tests/running_mean.test
	tclsh tests/route_violations.test
	tclsh tests/spice_deck.test
	tclsh tests/model_fit.test
	tclsh tests/model/mixer_rn.test
	$(MAKE) -s sequencer-test

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Gain, IIP3 and power at the typical corner
demo: all
	@signoff sim signoff/erdgilbertmixer.toml conversion --corner tt --samples 0 --out build/demo/conversion \
	  | grep -E '^conversion' | tr ',' '\n' | grep -E 'gain_db|power_mw'
	@signoff sim signoff/erdgilbertmixer.toml twotone --corner tt --out build/demo/twotone \
	  | grep -E '^twotone' | tr ',' '\n' | grep -E '(^|[ :])(iip3|tone_[0-9]+|iip3_[0-9]+)_dbm='


clean:
	rm -rf build
