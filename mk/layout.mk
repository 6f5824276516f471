# Gilbert core layout: Magic draws it from the kit's generators, KLayout plots it

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout extract

layout: build/layout/mixer_core.mag doc/mixer_core_layout.png

# The netlist the benches simulate: Magic's extraction with each device's fingers merged
extract: build/merged/mixer_core.spice

build/merged/mixer_core.spice: build/layout/mixer_core.mag build/netlist/mixer_core.spice scripts/merge_fingers.tcl layout/extract.toml
	@mkdir -p build/merged
	signoff extract layout/extract.toml mixer_core
	tclsh scripts/merge_fingers.tcl build/extracted/mixer_core.spice $@

build/layout/mixer_core.mag: layout/mixer_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@grep -q '^magic DRC 0$$' build/layout/magic.log || (grep '^DRC\|^magic DRC\|rror' build/layout/magic.log; exit 1)
	@test -s $@

doc/mixer_core_layout.png: build/layout/mixer_core.mag layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/mixer_core.gds $@

# Both configurations simulate the drawn core
signoff: build/layout/mixer_core.mag build/merged/mixer_core.spice
