#!/usr/bin/env bash
# Stock ORFS flow of bident_ctrl through detailed routing, then routed timing at
# the slow and fast corners. Usage: flow/run.sh WORK_DIR [MAKE_TARGET]
# There is no LVS step, because ORFS's make lvs fails as installed.
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 WORK_DIR [MAKE_TARGET]" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
target=${2:-finish}

: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "$tool is not installed" >&2; exit 1; }
done

# ORFS writes only under WORK_HOME, which lies outside the repository.
export WORK_HOME=$work
export DESIGN_CONFIG=$flow_dir/config.mk
export NUM_CORES=$(( ${NUM_CORES:-2} < 2 ? ${NUM_CORES:-2} : 2 ))
export OMP_NUM_THREADS=$NUM_CORES

platform_dir=$work/results/asap7/bident_ctrl/base
logs=$work/logs/asap7/bident_ctrl/base
reports=$work/reports/asap7/bident_ctrl/base

# Flow
cd "$work"
make -f "$FLOW_HOME/Makefile" "$target" > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
}

# Detailed-route violations
# The router prints its count after every iteration, and the last one stands.
route_log=$logs/5_2_route.log
[ -f "$route_log" ] || { echo "no detailed-route log $route_log" >&2; exit 1; }
violations=$(grep -E 'Number of violations = [0-9]+' "$route_log" | tail -n 1 |
             sed -E 's/.*Number of violations = ([0-9]+).*/\1/')
[ -n "$violations" ] || { echo "no violation count in $route_log" >&2; exit 1; }
if [ -s "$reports/5_route_drc.rpt" ]; then
  listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
  [ "$listed" -eq "$violations" ] || {
    echo "5_route_drc.rpt lists $listed violations, the router log $violations" >&2
    exit 1
  }
fi

# Routed timing, one corner loaded at a time
# The Liberty lists are the flow's own, as config.mk sets them.
lists=$(make -s -f "$FLOW_HOME/Makefile" print-SLOW_LIB_FILES print-FAST_LIB_FILES)
slow_libs=$(sed -n 's/^SLOW_LIB_FILES: //p' <<< "$lists")
fast_libs=$(sed -n 's/^FAST_LIB_FILES: //p' <<< "$lists")
[ -n "$slow_libs" ] && [ -n "$fast_libs" ] || { echo "no Liberty lists from config.mk" >&2; exit 1; }

for corner in slow fast; do
  if [ $corner = slow ]; then libs=$slow_libs; else libs=$fast_libs; fi
  TIMING_CORNER=$corner TIMING_LIBS=$libs \
  TIMING_ODB=$platform_dir/6_final.odb TIMING_SPEF=$platform_dir/6_final.spef \
  TIMING_SDC=$flow_dir/constraint.sdc TIMING_OUT=$work/timing_$corner.txt \
    openroad -no_init -threads 1 -exit "$flow_dir/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
      tail -n 20 "$work/timing_$corner.log" >&2
      echo "routed timing failed at $corner, see $work/timing_$corner.log" >&2
      exit 1
    }
done

# Cells and area of the final layout, fill and tap cells left out
report_log=$logs/6_report.log
count() {
  sed -n -E "s/^  $1 +([0-9]+) +[0-9.]+$/\1/p" "$report_log" | tail -n 1
}
total=$(count Total); fill=$(count 'Fill cell'); tap=$(count 'Tap cell')
area=$(sed -n -E 's/^Design area ([0-9.]+) um\^2.*/\1/p' "$report_log" | tail -n 1)
[ -n "$total" ] && [ -n "$fill" ] && [ -n "$tap" ] && [ -n "$area" ] || {
  echo "no cell report in $report_log" >&2
  exit 1
}

# Report
{
  echo "route_violations = $violations"
  cat "$work/timing_slow.txt" "$work/timing_fast.txt"
  echo "cells = $(( total - fill - tap ))"
  echo "cell_area_um2 = $area"
} > "$work/flow_report.txt"
cat "$work/flow_report.txt"
