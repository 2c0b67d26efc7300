#!/usr/bin/env bash
# Sequencer bench around the model, and the reset test, in Icarus
set -euo pipefail
folder=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$folder"

iverilog -g2012 -o "$folder/sequencer_tb.vvp" rtl/olecs_sequencer.sv model/olecs_model.sv benches/sequencer_tb.sv
iverilog -g2012 -o "$folder/sequencer_reset_tb.vvp" rtl/olecs_sequencer.sv benches/sequencer_reset_tb.sv
vvp -n "$folder/sequencer_tb.vvp" > "$folder/sequencer_tb.log"
vvp -n "$folder/sequencer_reset_tb.vvp" > "$folder/sequencer_reset_tb.log"

# each figure once, from a bench that ran to its end
figure() {
  local log=$1 name=$2 marker=$3
  grep -q "^$marker\$" "$log" || { echo "sequencer: $log ends early, see it"; exit 1; }
  local lines
  lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || { echo "sequencer: no single $name in $log"; exit 1; }
  echo "$lines"
}
figure "$folder/sequencer_tb.log" failures "sequencer bench finished"
figure "$folder/sequencer_reset_tb.log" unknown_outputs "reset test finished"
grep -E "^(FAIL|note)" "$folder/sequencer_tb.log" || true
