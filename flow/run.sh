#!/bin/bash
# ---------------------------------------------------------------------------
# run.sh    sequencer through the stock OpenROAD flow, sky130hd
# ---------------------------------------------------------------------------

set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
case $out in /*) ;; *) out=$root/$out ;; esac
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      HAKPUF_ROOT="$root" NUM_CORES=2)

# Flow, timed
TIMEFORMAT='%R %U %S'
if ! { time "${flow[@]}" finish >"$out/flow.log" 2>&1 ; } 2>"$out/time.txt"; then
    tail -30 "$out/flow.log" >&2
    echo "run.sh: the flow failed, log in $out/flow.log" >&2
    exit 1
fi
read -r wall user system <"$out/time.txt"

# Timing and violations of the routed block
variable() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
export FLOW_RESULTS=$(variable RESULTS_DIR)
export FLOW_REPORTS=$(variable REPORTS_DIR)
export SLOW_LIB_FILES=$(variable SLOW_LIB_FILES)
export FAST_LIB_FILES=$(variable FAST_LIB_FILES)
export HAKPUF_SDC=$root/flow/hakpuf_seq.sdc

if ! openroad -no_init -threads 1 -exit flow/report.tcl >"$out/report.log" 2>&1; then
    tail -20 "$out/report.log" >&2
    echo "run.sh: the timing report failed, log in $out/report.log" >&2
    exit 1
fi
for figure in setup_slack_ns hold_slack_ns violations; do
    if [ "$(grep -c "^$figure = " "$out/report.log")" -ne 1 ]; then
        echo "run.sh: the timing report printed no single $figure" >&2
        exit 1
    fi
done

grep -E '^[a-z_]+ = -?[0-9.]+$' "$out/report.log"
echo "cells = $(sed -n 's/^ *\([0-9]*\) .* cells$/\1/p' "$FLOW_REPORTS/synth_stat.txt" | head -1)"
echo "flow_wall_s = $wall"
echo "flow_cpu_s = $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }')"
