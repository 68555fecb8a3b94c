#!/bin/sh
# Builds and runs the sequencer's self-checking bench and its reset test in Icarus.
# Both logs are read whatever the simulations return, and a missing count line fails the run.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$work"
rm -f "$work/bench.log" "$work/reset.log"
status=0

iverilog -g2012 -Wall -o "$work/bench.vvp" -s sequencer_tb \
  "$root/rtl/sequencer.sv" "$root/benches/sequencer/sequencer_model.sv" "$root/benches/sequencer/sequencer_tb.sv" || status=1
iverilog -g2012 -Wall -o "$work/reset.vvp" -s sequencer_reset_tb \
  "$root/rtl/sequencer.sv" "$root/benches/sequencer/sequencer_reset_tb.sv" || status=1

vvp -n "$work/bench.vvp" > "$work/bench.log" 2>&1 || status=1
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || status=1

grep -E '^(FAIL|unknown output|wrong value|watchdog|too few|reset test)' "$work/bench.log" "$work/reset.log" | head -20

# count lines
check() {
  log=$1
  shift
  for name in "$@"; do
    line=$(grep -E "^$name = [0-9]+\$" "$log" | tail -1)
    if [ -z "$line" ]; then
      echo "$(basename "$log") has no $name line" >&2
      status=1
    else
      echo "$line"
    fi
  done
}
check "$work/bench.log" packets holdoffs holdoff_on_times failures unknown_outputs
check "$work/reset.log" unknown_outputs reset_value_errors
exit $status
