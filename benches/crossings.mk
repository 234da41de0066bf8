# CROSSINGS
# Each block's shortest bench once at the supply and temperature crossings that the sign-off
# corners leave out, outside CI. The figures are recorded in the design notes on the crossings.
CROSSINGS_DIR := build/crossings
CROSSINGS_SIM := signoff sim signoff/ibaref.toml -j $(shell nproc)

# The comparator runs on VDDD alone, and signoff refuses a vdd setting that its decks never use.
SLOW_CORE := --corner ss_cold --at temp=0 --at vdd=1.8 --at vddd=1.6
SLOW_COMPARATOR := --corner ss_cold --at temp=0 --at vddd=1.6
FAST_CORE := --corner ff_hot --at temp=70 --at vdd=1.4 --at vddd=1.6
FAST_COMPARATOR := --corner ff_hot --at temp=70 --at vddd=1.6

# Decision inputs from trim_steps at the same crossing: VREF at code 0 or 63 against the
# nominal, whichever is farther, and half the smallest step.
SLOW_DECISION := --at large_mv=30.38 --at small_mv=0.1491
FAST_DECISION := --at large_mv=25.63 --at small_mv=0.2267

.PHONY: crossings crossings-slow crossings-fast

crossings: crossings-slow crossings-fast

# The core current is bounded at tt alone, so its row's verdict at a crossing is only recorded.
# The run still fails when it prints no figure.
define crossing_runs
	@mkdir -p $(CROSSINGS_DIR)
	set -o pipefail; $(CROSSINGS_SIM) settle trim_steps --samples 0 $(2) \
	    --out $(CROSSINGS_DIR)/$(1)_core 2>&1 | tee $(CROSSINGS_DIR)/$(1)_core.log
	{ $(CROSSINGS_SIM) supply_current --samples 0 $(2) --out $(CROSSINGS_DIR)/$(1)_current 2>&1 || true; } \
	    | tee $(CROSSINGS_DIR)/$(1)_current.log
	grep -Eq '^row core_current, (met|missed) on the schematic' $(CROSSINGS_DIR)/$(1)_current.log
	set -o pipefail; $(CROSSINGS_SIM) comparator_offset --samples 30 $(3) \
	    --out $(CROSSINGS_DIR)/$(1)_offset 2>&1 | tee $(CROSSINGS_DIR)/$(1)_offset.log
	set -o pipefail; $(CROSSINGS_SIM) comparator_decision --samples 0 $(3) $(4) \
	    --out $(CROSSINGS_DIR)/$(1)_decision 2>&1 | tee $(CROSSINGS_DIR)/$(1)_decision.log
endef

# SS, 0 C, VDDA 1.8 V, VDDD 1.6 V
crossings-slow:
	$(call crossing_runs,slow,$(SLOW_CORE),$(SLOW_COMPARATOR),$(SLOW_DECISION))

# FF, 70 C, VDDA 1.4 V, VDDD 1.6 V
crossings-fast:
	$(call crossing_runs,fast,$(FAST_CORE),$(FAST_COMPARATOR),$(FAST_DECISION))
