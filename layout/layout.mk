# LAYOUT
# The core and the comparator are each drawn by one Magic script with the kit's device generators.
LAYOUT_GDS := build/layout/ibaref_core.gds build/layout/ibaref_comparator.gds
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Magic drops to its prompt on a script error, so stdin is closed and an old GDS removed first.
build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null
	@test -s $@

# The README pictures, committed
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) doc/plots/layout_png.py $(notdir $(basename $(LAYOUT_GDS)))

# TOP LEVEL
# The macro places the GDS of both blocks with the buffer row. One Magic run writes its GDS and LEF.
# Its LVS netlist is the top schematic without the estimated wire loads (Cw*), which the drawn wires
# replace; signoff/ibaref.toml still simulates the committed netlist with them.
LAYOUT_TOP := build/layout/ibaref_top.gds build/layout/ibaref_top.lef build/layout/ibaref_top.lvs.spice
LAYOUT_GDS += build/layout/ibaref_top.gds

layout layout-png: build/layout/ibaref_top.gds

$(LAYOUT_TOP) &: layout/ibaref_top.tcl build/layout/ibaref_core.gds build/layout/ibaref_comparator.gds spice/ibaref_top.spice
	rm -f $(LAYOUT_TOP)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null
	grep -v '^Cw' spice/ibaref_top.spice > build/layout/ibaref_top.lvs.spice
	@test $$(grep -c '^C' build/layout/ibaref_top.lvs.spice) -eq 0
	@for view in $(LAYOUT_TOP); do test -s $$view || exit 1; done
