#!/usr/bin/env bash
# Command bench "flow": the top-up logic (rtl/topup.sv) through the kit's stock OpenROAD flow
# (ORFS, platform ihp-sg13g2, flow/config.mk) to a routed, filled GDS, then timed at the slow
# (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with the routed parasitics and a 5 % derate.
# Prints slack_slow_ns, slack_fast_ns (each the worse of setup and hold) and violations: the detailed
# router's remaining DRC errors plus its antenna violations, read from the flow's own metrics.
# Exits non-zero when the flow fails or a figure is missing, so a flow that can't run never passes.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
mkdir -p "$work" && cd "$work"
export TMPDIR=/tmp   # yosys-abc hangs with a long TMPDIR (machine notes)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 > flow.log 2>&1 || {
  tail -20 flow.log >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }
results=$work/results/ihp-sg13g2/topup/base
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow:sg13g2_stdcell_slow_1p08V_125C.lib fast:sg13g2_stdcell_fast_1p32V_m40C.lib; do
  RESULTS=$results LIB=$platform/${corner#*:} NAME=${corner%%:*} openroad -exit -no_init "$root/flow/slack.tcl" \
    > "sta_${corner%%:*}.log" 2>&1 || { cat "sta_${corner%%:*}.log" >&2; exit 1; }
  grep -E '^(setup|hold|slack)_' "sta_${corner%%:*}.log"
done
python3 - "$work/logs/ihp-sg13g2/topup/base/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
missing = [key for key in keys if key not in metrics]
if missing:
    sys.exit(f"flow: the route metrics lack {missing}")
print(f"violations = {sum(int(metrics[key]) for key in keys)}")
PY
