#!/usr/bin/env bash
# ------------------------------------------------------------------------------
#  run.sh   OpenROAD flow of troq_count into build/flow
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/troq_count/base
logs=$work/logs/ihp-sg13g2/troq_count/base

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" TROQ_ROOT="$root" \
        NUM_CORES=1 "$@"
}

rm -rf "$work"
mkdir -p "$work"

# Flow on one thread, its output in a log
if ! orfs >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi

# Corner report from the routed database
RESULTS_DIR=$results \
SLOW_LIB_FILES=$(orfs -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p') \
FAST_LIB_FILES=$(orfs -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p') \
    openroad -exit -no_init -threads 1 -no_splash flow/report.tcl >"$work/corners.rpt" 2>&1

python3 -m troq.flow_figures "$work/corners.rpt" "$logs/5_2_route.log"
