# Layout: Magic draws each cell from the kit's generators, signoff extracts it, KLayout plots it

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Drawn cells, each by its own script layout/CELL.tcl
LAYOUT_CELLS := mixer_core lo_limiter bias_mirror mixer_analog erdgilbertmixer

.PHONY: layout extract

layout: $(LAYOUT_CELLS:%=build/layout/%.mag) build/layout/erdgilbertmixer.lef doc/mixer_core_layout.png \
  doc/mixer_analog_layout.png doc/erdgilbertmixer_layout.png

# The netlists the benches simulate: Magic's extraction with each device's fingers merged
extract: $(LAYOUT_CELLS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.mag build/netlist/%.spice scripts/merge_fingers.tcl layout/extract.toml
	@mkdir -p build/merged
	signoff extract layout/extract.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# Each script prints Magic's DRC count of its cell, which must be zero
build/layout/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	@grep -q '^magic DRC 0$$' build/layout/$*.log || (grep '^DRC\|^magic DRC\|rror' build/layout/$*.log; exit 1)
	@test -s $@

# The analog level places the leaves as they are saved
build/layout/mixer_analog.mag: build/layout/mixer_core.mag build/layout/lo_limiter.mag build/layout/bias_mirror.mag

# The macro places the analog level and reads the routed sequencer; its LEF comes with it
build/layout/erdgilbertmixer.mag: layout/gds_bbox.py build/layout/mixer_analog.mag $(FLOW_RESULTS)/6_final.def flow/pins.tcl

build/layout/erdgilbertmixer.lef: build/layout/erdgilbertmixer.mag
	@test -s $@

doc/mixer_core_layout.png: build/layout/mixer_core.mag layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/mixer_core.gds $@

doc/mixer_analog_layout.png: build/layout/mixer_analog.mag layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/mixer_analog.gds $@

doc/erdgilbertmixer_layout.png: build/layout/erdgilbertmixer.mag layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/erdgilbertmixer.gds $@

# Every configuration simulates the drawn cells
signoff: $(LAYOUT_CELLS:%=build/layout/%.mag) $(LAYOUT_CELLS:%=build/merged/%.spice)
