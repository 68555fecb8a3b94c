#!/bin/sh
# Builds and runs the sequencer's self-checking bench and its reset test in Icarus.
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/bench.vvp" -s sequencer_tb \
  "$root/rtl/sequencer.sv" "$root/benches/sequencer/sequencer_model.sv" "$root/benches/sequencer/sequencer_tb.sv"
iverilog -g2012 -Wall -o "$work/reset.vvp" -s sequencer_reset_tb \
  "$root/rtl/sequencer.sv" "$root/benches/sequencer/sequencer_reset_tb.sv"

vvp -n "$work/bench.vvp" > "$work/bench.log"
vvp -n "$work/reset.vvp" > "$work/reset.log"

grep -E '^(FAIL|unknown output)' "$work/bench.log" "$work/reset.log" | head -20 || true
grep -E '^(packets|holdoffs|failures) = ' "$work/bench.log"
grep -E '^unknown_outputs = ' "$work/reset.log"
