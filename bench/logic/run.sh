#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   logic bench and reset test in Icarus
# ------------------------------------------------------------------------------
# Prints checks, failures, reads and unknown_outputs. Exits non-zero when a
# simulation does not compile, crashes or ends without its figures.

set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$(mktemp -d)}"
rtl="$root/rtl"
logic="$root/bench/logic"
sources=("$rtl/adc_logic.sv" "$rtl/alignment.sv" "$rtl/calibration.sv" "$rtl/trim_select.sv" "$rtl/thermometer.sv")

# self-checking bench
iverilog -g2012 -o "$work/logic_bench.vvp" "$logic/adc_logic_tb.sv" "$logic/stage_model.sv" "${sources[@]}"
vvp -n "$work/logic_bench.vvp" > "$work/logic_bench.log"
grep -E '^FAIL' "$work/logic_bench.log" || true
grep -E '^(checks|failures) = [0-9]+$' "$work/logic_bench.log" > "$work/logic_bench.figures"
[ "$(wc -l < "$work/logic_bench.figures")" -eq 2 ] || { echo "logic bench ended without its figures" >&2; exit 1; }
cat "$work/logic_bench.figures"

# reset test
iverilog -g2012 -o "$work/reset.vvp" "$logic/reset_tb.sv" "${sources[@]}"
vvp -n "$work/reset.vvp" > "$work/reset.log"
grep -E '^UNKNOWN' "$work/reset.log" || true
grep -E '^(reads|unknown_outputs) = [0-9]+$' "$work/reset.log" > "$work/reset.figures"
[ "$(wc -l < "$work/reset.figures")" -eq 2 ] || { echo "reset test ended without its figures" >&2; exit 1; }
cat "$work/reset.figures"
