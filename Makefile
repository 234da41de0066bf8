SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

CELLS := ibaref_startup ibaref_generator ibaref_load ibaref_core ibaref_comparator ibaref_top
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
NETLISTS := $(CELLS:%=spice/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists clean

all: netlists

# NETLISTS
netlists: $(NETLISTS)

spice/%.spice: xschem/%.sch $(SCHEMATICS) xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem xschem/$*.sch
	@test -s build/xschem/$*.spice
	sed -e 's|^\*\* sch_path: .*/xschem/|** sch_path: xschem/|' build/xschem/$*.spice > $@

-include rtl/rtl.mk

clean:
	rm -rf build
