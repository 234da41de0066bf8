#!/bin/bash
set -euo pipefail

# MODEL PARAMETERS
# The fit's own output goes to a log, so none of its lines is read as a figure of this bench.
params="$SIGNOFF_DIR/model_params.txt"
if ! python3 benches/model/fit.py --out "$params" > "$SIGNOFF_DIR/fit.log" 2>&1; then
    tail -n 20 "$SIGNOFF_DIR/fit.log"
    echo "model fit failed" >&2
    exit 1
fi

# TESTBENCH
iverilog -g2012 -o "$SIGNOFF_DIR/fsm_bench.vvp" \
    rtl/ibaref_clock_gate.sv rtl/ibaref_trim_fsm.sv rtl/ibaref_model.sv benches/logic/fsm_bench_tb.sv
vvp -n "$SIGNOFF_DIR/fsm_bench.vvp" "+ibaref_params=$params"
