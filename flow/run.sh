#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# the tools are on PATH, not under the flow's own tools folder
YOSYS_EXE=$(command -v yosys)
OPENROAD_EXE=$(command -v openroad)
OPENSTA_EXE=$(command -v sta)
export YOSYS_EXE OPENROAD_EXE OPENSTA_EXE

# scratch files of yosys-abc go to /tmp, whatever the caller set
export TMPDIR=/tmp

# every run starts from the RTL, because the flow does not track changes to its configuration
cd "$work"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" finish > flow.log 2>&1 || {
  tail -40 flow.log >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
}
