#!/bin/bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
cases=${1:-tb/search_model_cases.txt}
model_dir=${MODEL_DIR:-tests/cases}    # model_<corner>.txt of each corner
mkdir -p "$out"

# RESET
iverilog -g2012 -o "$out/reset.vvp" tb/reset_tb.sv rtl/calibration.sv
vvp -n "$out/reset.vvp" | tee "$out/reset.log"
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/reset.log"

# SEARCH AROUND THE MODEL
# The bench holds one instance a case, so it is built for the list's length.
count=$(grep -cv '^[[:space:]]*\(#\|$\)' "$cases")
iverilog -g2012 -Wall -Wno-timescale -Psearch_model_tb.CASES="$count" -o "$out/search_model.vvp" \
  tb/search_model_tb.sv tb/search_case.sv tb/search_scoreboard.sv \
  benches/cal_cosim.sv rtl/channel_model.sv rtl/calibration.sv
vvp -n "$out/search_model.vvp" +cases="$cases" +model_dir="$model_dir" ${TRACE:+"+trace"} | tee "$out/search_model.log"
grep -q '^failures = [0-9][0-9]*$' "$out/search_model.log"
