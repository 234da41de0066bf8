# DATASHEET
# Runs behind the datasheet's corner tables and plots, outside CI, on the extracted core.
# The plots are committed under doc/img and name the runs that made them.
DATASHEET_DIR := build/datasheet
DATASHEET_JOBS ?= $(shell nproc)
DATASHEET_SIM := signoff sim signoff/ibaref.toml -j $(DATASHEET_JOBS)
DATASHEET_CORNERS := tt,ss_cold,ff_hot
DATASHEET_EXTREMES := ss_cold,ff_hot
DATASHEET_SUPPLIES := 1.4,1.5,1.8
DATASHEET_TEMPERATURES := 0,10,20,27,30,40,50,60,70

.PHONY: datasheet datasheet-runs datasheet-tc datasheet-tc-mismatch datasheet-spread \
	datasheet-current datasheet-steps datasheet-plots

datasheet: datasheet-runs
	$(MAKE) datasheet-plots

datasheet-runs: datasheet-tc datasheet-tc-mismatch datasheet-spread datasheet-current datasheet-steps

# A row that misses its limit only is recorded in the run's log and does not stop the target.
# The target fails when signoff cannot give the row a value, which is the case when any of its
# runs fails or prints no figure.
define datasheet_recorded
	@mkdir -p $(DATASHEET_DIR)
	{ $(DATASHEET_SIM) $(2) --out $(DATASHEET_DIR)/$(1) 2>&1 || true; } | tee $(DATASHEET_DIR)/$(1).log
	grep -Eq '^row $(3), (met|missed)' $(DATASHEET_DIR)/$(1).log
endef

# Every run of a bench must have printed its figure.
define datasheet_printed
	test $$(ls $(DATASHEET_DIR)/$(1)/spec/$(2)/*/run.log | wc -l) -eq $(4)
	test $$(grep -lE '^$(3) = [-+0-9.eE]+ *$$' $(DATASHEET_DIR)/$(1)/spec/$(2)/*/run.log | wc -l) -eq $(4)
endef

# TRIMMED TC
# tc_trim at every corner and supply without mismatch. The corner TC rows are judged on these
# runs and may be missed.
datasheet-tc:
	$(call datasheet_recorded,tc,tc_trim --corner $(DATASHEET_CORNERS) --samples 0 --at vdd=$(DATASHEET_SUPPLIES),tc_trimmed_ss_cold)
	$(call datasheet_printed,tc,tc_trim,tc_ppm,9)

# The same 10 mismatch samples that CI runs at tt, here at the two other corners. The corner TC
# rows add a run without mismatch at each corner and supply, 66 runs in all.
datasheet-tc-mismatch:
	$(call datasheet_recorded,tc_mismatch,tc_trim --corner $(DATASHEET_EXTREMES) --samples 10 --at vdd=$(DATASHEET_SUPPLIES),tc_trimmed)
	$(call datasheet_printed,tc_mismatch,tc_trim,tc_ppm,66)

# UNTRIMMED SPREAD
# VREF at code 32 at the trim conditions (VDDA 1.5 V, 27 C): each corner's process without
# mismatch, then 30 mismatch samples at tt. The samples belong to no row, so their runs are
# checked in signoff's summary line.
datasheet-spread:
	$(call datasheet_recorded,spread,supply_current --corner $(DATASHEET_CORNERS) --samples 0 --at vdd=1.5 --at temp=27,core_current)
	$(call datasheet_printed,spread,supply_current,vref_mv,3)
	$(call datasheet_recorded,spread_mismatch,supply_current --corner tt --samples 30 --at vdd=1.5 --at temp=27,core_current)
	$(call datasheet_printed,spread_mismatch,supply_current,vref_mv,31)
	grep -q '^supply_current tt .* mismatch: ' $(DATASHEET_DIR)/spread_mismatch.log
	! grep -q ' runs failed: ' $(DATASHEET_DIR)/spread_mismatch.log

# CORE CURRENT
# Each corner at its own supply over the temperature range.
datasheet-current:
	$(call datasheet_recorded,current_tt,supply_current --corner tt --samples 0 --at vdd=1.5 --at temp=$(DATASHEET_TEMPERATURES),core_current)
	$(call datasheet_recorded,current_ss_cold,supply_current --corner ss_cold --samples 0 --at vdd=1.4 --at temp=$(DATASHEET_TEMPERATURES),core_current)
	$(call datasheet_recorded,current_ff_hot,supply_current --corner ff_hot --samples 0 --at vdd=1.8 --at temp=$(DATASHEET_TEMPERATURES),core_current)
	$(call datasheet_printed,current_tt,supply_current,core_current_na,9)
	$(call datasheet_printed,current_ss_cold,supply_current,core_current_na,9)
	$(call datasheet_printed,current_ff_hot,supply_current,core_current_na,9)

# VREF AGAINST CODE
datasheet-steps:
	$(call datasheet_recorded,steps,trim_steps --corner $(DATASHEET_CORNERS) --samples 0,trim_step_max)
	grep -Eq '^row trim_step_min, (met|missed)' $(DATASHEET_DIR)/steps.log
	$(call datasheet_printed,steps,trim_steps,step_max_pct,3)

# PLOTS
# Reads the logs above and writes the committed PNGs.
datasheet-plots:
	set -o pipefail; python3 doc/plots/datasheet_plots.py --runs $(DATASHEET_DIR) --out doc/img \
	    | tee $(DATASHEET_DIR)/summary.txt
