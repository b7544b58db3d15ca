#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh    sequencer bench and reset test under Icarus
# ---------------------------------------------------------------------------

set -eu

out=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$out"

# Compile and run one bench; its log must end with the figure it names
run_bench() {
    top=$1
    figure=$2
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$top.vvp" -s "$top" \
        tb/hakpuf_model.sv "tb/$top.sv" rtl/hakpuf_seq.sv
    if ! vvp -n "$out/$top.vvp" >"$out/$top.log" 2>&1; then
        tail -5 "$out/$top.log" >&2
        echo "run.sh: $top did not finish" >&2
        exit 1
    fi
    line=$(grep -E "^$figure = [0-9]+\$" "$out/$top.log" || true)
    if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
        echo "run.sh: $top printed no single '$figure = N' line" >&2
        exit 1
    fi
    grep -E '^(FAIL|MODEL|UNKNOWN)' "$out/$top.log" | head -20 || true
    echo "$line"
}

run_bench hakpuf_seq_tb failures
run_bench hakpuf_seq_reset_tb reset_unknowns
