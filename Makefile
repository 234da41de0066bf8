SHELL := /bin/bash
export PDK ?= sky130A
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT must name the folder that holds the $(PDK) kit)
endif
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

.DEFAULT_GOAL := all

# Layout, crossing, screening and datasheet targets live beside their sources; LAYOUT_GDS lists what `build` draws.
-include layout/layout.mk
-include benches/crossings.mk
-include benches/screen/screen.mk
-include doc/datasheet.mk

CELLS := ibaref_startup ibaref_generator ibaref_load ibaref_core ibaref_comparator ibaref_top
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all build netlists trim test clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: build trim

build: $(CELLS:%=build/netlist/%.spice) cosim $(LAYOUT_GDS)

# MAIN JOB
# The whole circuit trimmed by the FSM at the typical corner.
trim: build
	signoff sim signoff/ibaref.toml trim_loop --corner tt --samples 0

# CHECKS
test: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	python3 -m pytest -q tests

# NETLISTS
# build/netlist is what the schematics give now; spice/ is the committed copy that sign-off
# simulates and compares with it, renewed by `make netlists`.
netlists: $(CELLS:%=spice/%.spice)

build/netlist/%.spice: xschem/%.sch $(SCHEMATICS) xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/xschem build/netlist
	$(XSCHEM) -o $(CURDIR)/build/xschem xschem/$*.sch
	@test -s build/xschem/$*.spice
	sed -e 's|^\*\* sch_path: .*/xschem/|** sch_path: xschem/|' build/xschem/$*.spice > $@

spice/%.spice: build/netlist/%.spice
	cp $< $@

-include rtl/rtl.mk

clean:
	rm -rf build
