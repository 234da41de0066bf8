#!/bin/bash
set -euo pipefail
iverilog -g2012 -o "$SIGNOFF_DIR/fsm_reset.vvp" \
    rtl/ibaref_clock_gate.sv rtl/ibaref_trim_fsm.sv benches/logic/fsm_reset_tb.sv
vvp -n "$SIGNOFF_DIR/fsm_reset.vvp"
