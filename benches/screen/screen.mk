# TEMPERATURE SCREENING
# DC temperature sweeps of core candidates, outside CI. Each candidate is started by a transient at
# 27 C whose node voltages become the sweeps' nodesets. The figures are recorded in the design note
# on the TC screening.
SCREEN_DIR := build/screen
SCREEN_CANDIDATES ?=

.PHONY: screen-tc

screen-tc:
	@mkdir -p $(SCREEN_DIR)
	set -o pipefail; python3 benches/screen/screen.py $(SCREEN_CANDIDATES) --out $(SCREEN_DIR) \
	    2>&1 | tee $(SCREEN_DIR)/screen.log
