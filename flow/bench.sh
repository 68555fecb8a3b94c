#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/harvester_logic/base
logs=$work/logs/sky130hd/harvester_logic/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
status=0
figures=""

fail() {
  echo "$*" >&2
  status=1
}

# a figure is printed only once it has been read
figure() {
  case $2 in
    ''|*[!0-9.-]*) fail "$1 could not be read" ;;
    *) figures="$figures$1 = $2
" ;;
  esac
}

SIGNOFF_DIR=$work sh "$root/flow/run.sh" || exit 1

# detailed routing
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || violations=""
figure route_violations "$violations"

# timing, one corner at a time
# The setup slack includes the set_max_delay bounds, so the 2 ns event budget is part of it.
# Each of slow and fast is timed at both temperatures of its Liberty files, and its slack is the
# worse of the two. The gate-level runs use the SDF of ss at -40 C and ff at -40 C, and the
# event-to-switch delays of the analog runs come from every corner.
rm -f "$work"/*.sdf "$work/harvester_logic.v"
rm -rf "$work/delay"
mkdir -p "$work/delay"
for corner in slow slow_hot tt fast fast_hot; do
  case $corner in
    slow) library=ss_n40C_1v60 ;;
    slow_hot) library=ss_100C_1v60 ;;
    tt) library=tt_025C_1v80 ;;
    fast) library=ff_n40C_1v95 ;;
    fast_hot) library=ff_100C_1v95 ;;
  esac
  FLOW_LIBERTY=$cells/lib/sky130_fd_sc_hd__$library.lib FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
    FLOW_SDF=$work/$corner.sdf FLOW_NETLIST=$work/harvester_logic.v FLOW_DELAY_SDF=$work/delay/$library.sdf \
    openroad -no_init -exit "$root/flow/sta.tcl" > "$work/timing_$corner.log" 2>&1 ||
    fail "timing at the $corner corner failed, see $work/timing_$corner.log"
  case $corner in
    slow|fast) ;;
    *) rm -f "$work/$corner.sdf" ;;
  esac
done

for group in slow fast; do
  for check in setup hold; do
    worst=""
    for corner in $group ${group}_hot; do
      slack=$(sed -n "s/^${check}_slack = \(-\{0,1\}[0-9.]*\)\$/\1/p" "$work/timing_$corner.log")
      case $slack in
        ''|*[!0-9.-]*) worst=unread; break ;;
      esac
      if [ -z "$worst" ] || awk -v a="$slack" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
        worst=$slack
      fi
    done
    [ "$worst" = unread ] && worst=""
    figure "${check}_slack_${group}_ns" "$worst"
  done
done

# event-to-switch delays against the table that the analog decks read
enable=$(sed -n 's/^enable_source = //p' "$work/timing_slow.log")
if [ -z "$enable" ]; then
  fail "no enable source in $work/timing_slow.log"
elif ! delays=$(cd "$root" && python3 -m harvester.logic_delay figures "$work/delay" "$enable"); then
  fail "event-to-switch delays could not be measured"
else
  figures="$figures$delays
"
fi

# gate-level runs
total=0
for corner in slow fast; do
  gate=$work/gate_$corner
  if [ ! -f "$work/$corner.sdf" ] || [ ! -f "$work/harvester_logic.v" ]; then
    fail "no netlist or SDF for the $corner gate-level run"
    total=""
    continue
  fi
  SIGNOFF_DIR=$gate LOGIC_FLAGS="-gspecify -ginterconnect" LOGIC_SDF=$work/$corner.sdf \
    LOGIC_SOURCES="$cells/verilog/primitives.v $cells/verilog/sky130_fd_sc_hd.v $work/harvester_logic.v" \
    sh "$root/benches/sequencer/run.sh" > "$gate.log" 2>&1 ||
    fail "gate-level run at the $corner corner failed, see $gate.log"

  # Icarus reports what it could not annotate and goes on, so any SDF error fails the run.
  # It also warns once for each timing check that it skips, which shows that the file was read.
  if grep -aq "SDF ERROR" "$gate/bench.log" "$gate/reset.log"; then
    fail "delays at the $corner corner were not all annotated, see $gate/bench.log"
  fi
  for log in "$gate/bench.log" "$gate/reset.log"; do
    grep -aqF "SDF WARNING: $work/$corner.sdf" "$log" || fail "$log shows no SDF annotation"
  done

  for count in "bench.log failures" "bench.log unknown_outputs" "reset.log unknown_outputs" \
    "reset.log reset_value_errors"; do
    set -- $count
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$gate/$1" | tail -1)
    if [ -z "$value" ]; then
      fail "no $2 line in $gate/$1"
      total=""
    elif [ -n "$total" ]; then
      total=$((total + value))
    fi
  done
done
figure gate_level_failures "$total"

printf "%s" "$figures"
exit $status
