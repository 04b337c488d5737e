#!/usr/bin/env bash
# Sequencer testbench in Icarus: prints failures, checks and reset_unknowns
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

iverilog -g2012 -Wall -s seq_tb -o "$work/seq_tb.vvp" "$root/rtl/seq.sv" "$root/tests/seq/seq_tb.sv" \
    > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log"; echo "iverilog failed" >&2; exit 1; }

vvp -n "$work/seq_tb.vvp" > "$work/vvp.log" 2>&1
status=$?
grep -E '^(FAIL|UNKNOWN)' "$work/vvp.log" | head -20 >&2

figures=$(grep -E '^(failures|checks|reset_unknowns) = [0-9]+$' "$work/vvp.log")
if [ "$status" -ne 0 ] || [ "$(wc -l <<< "$figures")" -ne 3 ]; then
    tail -20 "$work/vvp.log" >&2
    echo "the simulation did not finish" >&2
    exit 1
fi
echo "$figures"
