#!/usr/bin/env bash
# Command bench "logic": compiles the top-up logic with its self-checking bench and its reset test in
# Icarus and prints failures and unknown_outputs. Exits non-zero when either cannot be compiled or run,
# or when a run ends without printing its count, so a bench that can't run never reads as a pass.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
for tb in logic_tb logic_reset_tb; do
  iverilog -g2012 -Wall -o "$work/$tb.vvp" "$root/rtl/topup.sv" "$root/benches/$tb.sv"
  vvp -n "$work/$tb.vvp" > "$work/$tb.log"
  cat "$work/$tb.log"
done
grep -q '^failures = [0-9]' "$work/logic_tb.log" || { echo "logic_tb printed no failure count" >&2; exit 1; }
grep -q '^unknown_outputs = [0-9]' "$work/logic_reset_tb.log" || { echo "logic_reset_tb printed no count" >&2; exit 1; }
