#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}
work=${work:-$root/build/flow}
jobs=${FLOW_JOBS:-2}

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$jobs" "$@"
}

orfs_var() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

fail() {
  echo "flow/run.sh: $1 failed, see $2" >&2
  tail -n 20 "$2" >&2
  exit 1
}

# stock flow, from scratch
rm -rf "$work"
mkdir -p "$work"
orfs finish >"$work/flow.log" 2>&1 || fail "the stock flow" "$work/flow.log"

results=$(orfs_var RESULTS_DIR)
logs=$(orfs_var LOG_DIR)
top=$(orfs_var DESIGN_NAME)

# KLayout DRC with the platform's deck
# The deck asks for four threads: a run-time copy takes one, as the shared cores allow.
sed 's/^threads([0-9]*)/threads(1)/' "$(orfs_var KLAYOUT_DRC_FILE)" >"$work/drc.lydrc"
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/6_drc.lyrdb" \
  -r "$work/drc.lydrc" >"$work/drc.log" 2>&1 || fail "KLayout DRC" "$work/drc.log"

# OpenSTA on the routed design at both corners
SLOW_LIB=$(orfs_var SLOW_LIB_FILES) FAST_LIB=$(orfs_var FAST_LIB_FILES) \
  RESULTS_DIR="$results" SDC="$root/flow/constraint.sdc" \
  openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" >"$work/sta.rpt" 2>&1 ||
  fail "OpenSTA" "$work/sta.rpt"

python3 "$root/flow/figures.py" --route-log "$logs/5_2_route.log" \
  --drc "$work/6_drc.lyrdb" --sta "$work/sta.rpt" --top "$top"
