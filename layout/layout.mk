# LAYOUT
# The core and the comparator are each drawn by one Magic script with the kit's device generators.
# The top level places their GDS with the buffer row and writes the macro's LEF beside its own GDS.
LAYOUT_GDS := build/layout/ibaref_core.gds build/layout/ibaref_comparator.gds build/layout/ibaref_top.gds
LAYOUT_LVS := build/layout/ibaref_comparator.lvs.spice build/layout/ibaref_top.lvs.spice build/layout/ibaref_top.lef
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(LAYOUT_LVS)

# Magic drops to its prompt on a script error, so stdin is closed and an old GDS removed first.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null
	@test -s $@

build/layout/ibaref_top.gds build/layout/ibaref_top.lef &: layout/ibaref_top.tcl build/layout/ibaref_core.gds build/layout/ibaref_comparator.gds
	rm -f build/layout/ibaref_top.gds build/layout/ibaref_top.lef
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null
	@test -s build/layout/ibaref_top.gds
	@test -s build/layout/ibaref_top.lef

# LVS reads the comparator's schematic without its estimated wire loads (Cw*), which the drawn
# wires replace. The committed netlist keeps them for the runs that still simulate the schematic.
build/layout/ibaref_comparator.lvs.spice: spice/ibaref_comparator.spice
	@mkdir -p build/layout
	grep -v '^Cw' $< > $@
	@test $$(grep -c '^C' $@) -eq 0

# The top level's LVS netlist drops its own wire-load estimates and the comparator's, which the
# drawn wires replace. signoff/ibaref.toml still simulates the committed netlist with them.
build/layout/ibaref_top.lvs.spice: spice/ibaref_top.spice
	@mkdir -p build/layout
	grep -v '^Cw' $< > $@
	@test $$(grep -c '^C' $@) -eq 0

# The README pictures, committed
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) doc/plots/layout_png.py $(notdir $(basename $(LAYOUT_GDS)))
