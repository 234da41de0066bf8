RTL_DESIGN := rtl/ibaref_clock_gate.sv rtl/ibaref_trim_fsm.sv
RTL_COSIM_TOP := rtl/ibaref_trim_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/ibaref_trim_cosim.so
RTL_BUILD := build/rtl

.PHONY: cosim rtl-lint

# COSIMULATION LIBRARY
cosim: $(COSIM_LIB)

# vlnggen names its output after the first argument ending in .v, so the
# wrapper is passed through a .v link. Verilator still reads it as
# SystemVerilog, its default language for every extension.
# --x-initial-edge lets a reset held low from time zero act as a falling edge.
# Without it the flops keep Verilator's zero start values until the first start.
$(COSIM_LIB): $(RTL_DESIGN) $(RTL_COSIM_TOP) rtl/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(CURDIR)/$(RTL_COSIM_TOP) $(COSIM_DIR)/ibaref_trim_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 2 --x-initial-edge --top-module ibaref_trim_cosim \
	    $(addprefix $(CURDIR)/,$(RTL_DESIGN)) ibaref_trim_cosim.v > vlnggen.log 2>&1 \
	    || { tail -n 30 vlnggen.log; exit 1; }
	@test -s $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "vlnggen gave no $@"; exit 1; }

# LINT AND SYNTHESIS
rtl-lint: $(RTL_DESIGN) $(RTL_COSIM_TOP)
	mkdir -p $(RTL_BUILD)
	set -o pipefail; verilator --lint-only -Wall --top-module ibaref_trim_cosim \
	    $(RTL_DESIGN) $(RTL_COSIM_TOP) 2>&1 | tee $(RTL_BUILD)/verilator_lint.log
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/yosys_synth.log \
	    -p 'read_slang $(RTL_DESIGN) --top ibaref_trim_fsm' \
	    -p 'synth -top ibaref_trim_fsm' -p 'check -assert' \
	    -p 'tee -o $(RTL_BUILD)/ibaref_trim_fsm_stat.txt stat' \
	    -p 'write_verilog -noattr $(RTL_BUILD)/ibaref_trim_fsm_synth.v'
	@grep -E '^ +[0-9]+ +cells' $(RTL_BUILD)/ibaref_trim_fsm_stat.txt
