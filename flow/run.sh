#!/bin/sh
set -eu
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD flow scripts in $FLOW_HOME" >&2; exit 1; }

# The stock flow runs its steps one after another. Under `make -j2 test` the parallel flags
# and jobserver of the outer make would reach it and break its step order ("No rule to make
# target 2_1_floorplan.sdc"), so its make starts with flags of its own.
unset MAKEFLAGS MFLAGS MAKELEVEL

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs() {
  log=$1
  shift
  if ! make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" "$@" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    exit 1
  fi
}

orfs flow.log

# The flow's own session holds both corners, and there a divided clock's latency mixes them,
# so the slacks are taken again with each corner's library alone.
for corner in slow fast; do
  COUNTER_CORNER=$corner orfs "corner_$corner.log" run RUN_SCRIPT="$root/flow/corners.tcl" \
    RUN_LOG_NAME_STEM="7_$corner"
done
