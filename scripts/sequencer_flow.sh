#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, then timed at the slow and fast corners
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"

# The outer make's flags (-n, -k, a jobserver) must not reach the flow.
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

setting() {
  local value
  value="$("${orfs[@]}" -s "print-$1" | sed -n "s|^$1: ||p")"
  [ -n "$value" ] || { echo "the flow configuration sets no $1" >&2; exit 1; }
  echo "$value"
}

rm -rf "$work"
mkdir -p "$work"

if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
  echo "the ORFS flow stopped; see $work/flow.log"
  exit 1
fi

results="$(setting RESULTS_DIR)"
logs="$(setting LOG_DIR)"

# one corner loaded at a time
for corner in slow fast; do
  library="$(setting "${corner^^}_LIB_FILES")"
  if ! LIBERTY="$library" RESULTS="$results" SDC="$root/flow/constraint.sdc" \
      sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.rpt" 2>&1; then
    echo "OpenSTA stopped at the $corner corner; see $work/sta_$corner.rpt"
    exit 1
  fi
done

python3 "$root/scripts/flow_figures.py" --route "$logs/5_2_route.log" \
  "slow=$work/sta_slow.rpt" "fast=$work/sta_fast.rpt"
