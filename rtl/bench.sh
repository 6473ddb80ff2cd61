#!/bin/sh
# ------------------------------------------------------------------------------
# bench.sh  --  sequencer testbench around the model, in Icarus
# ------------------------------------------------------------------------------
set -eu

run="${SIGNOFF_DIR:-build/rtl/bench}"
mkdir -p "$run"

iverilog -g2012 -s macro_tb -o "$run/macro_tb.vvp" \
    rtl/sequencer.sv model/honpile_model.sv rtl/macro_tb.sv
vvp -n "$run/macro_tb.vvp" > "$run/macro_tb.log"
cat "$run/macro_tb.log"

# a run that ended before its summary has no figure
grep -q '^failures = [0-9][0-9]*$' "$run/macro_tb.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$run/macro_tb.log"
