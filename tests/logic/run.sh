#!/bin/sh
# Logic bench of haush_ctrl: the Verilator bench around the model, then the Icarus reset test
set -eu

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# self-checking bench around the model
if ! verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
    --top-module logic_bench -Mdir "$work/verilated" \
    rtl/haush_ctrl.sv model/haush_model.sv tests/logic/logic_bench.sv > "$work/verilate.log" 2>&1; then
  tail -20 "$work/verilate.log"
  echo "logic bench: Verilator build failed"
  exit 1
fi
"$work/verilated/Vlogic_bench" +params=tests/cases/model_tt.params +seed=1 > "$work/logic_bench.log"
grep -v '^- ' "$work/logic_bench.log"
grep -q '^failures = [0-9][0-9]*$' "$work/logic_bench.log" || { echo "logic bench: no failure count"; exit 1; }

# reset test from an all-unknown start
iverilog -g2012 -o "$work/reset_test.vvp" rtl/haush_ctrl.sv tests/logic/reset_test.sv
vvp -n "$work/reset_test.vvp" > "$work/reset_test.log"
grep -v 'finish called' "$work/reset_test.log"
grep -q '^reset_unknowns = [0-9][0-9]*$' "$work/reset_test.log" || { echo "reset test: no unknown count"; exit 1; }
