#!/bin/sh
# Builds and runs the housekeeping logic's self-checking bench and its reset test in Icarus.
# Both logs are read whatever the simulations return, and a missing count line fails the run.
# For a gate-level run, LOGIC_SOURCES replaces the RTL (netlist and cell models), LOGIC_FLAGS
# adds compile options (for example -gspecify) and LOGIC_SDF names the delays to annotate.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$work"
rm -f "$work/bench.log" "$work/reset.log" "$work/bench.vvp" "$work/reset.vvp"
status=0

rtl="$root/rtl/sequencer.sv $root/rtl/packet_counter.sv $root/rtl/serial_port.sv $root/rtl/harvester_logic.sv"
if [ -n "${LOGIC_SOURCES:-}" ]; then
  sources=$LOGIC_SOURCES
  flags="-DGATE_LEVEL ${LOGIC_FLAGS:-}"
else
  sources=$rtl
  flags="-Wall ${LOGIC_FLAGS:-}"
fi
plusargs=${LOGIC_SDF:++sdf=$LOGIC_SDF}
bench="$root/benches/sequencer"

iverilog -g2012 $flags -o "$work/bench.vvp" -s sequencer_tb $sources \
  "$bench/sequencer_model.sv" "$bench/serial_port_model.sv" "$bench/sequencer_tb.sv" || status=1
iverilog -g2012 $flags -o "$work/reset.vvp" -s sequencer_reset_tb $sources \
  "$bench/sequencer_reset_tb.sv" || status=1

vvp -n "$work/bench.vvp" $plusargs > "$work/bench.log" 2>&1 || status=1
vvp -n "$work/reset.vvp" $plusargs > "$work/reset.log" 2>&1 || status=1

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
check "$work/bench.log" packets holdoffs holdoff_on_times frames aborted_frames count_reads glitches failures unknown_outputs
check "$work/reset.log" unknown_outputs reset_value_errors
exit $status
