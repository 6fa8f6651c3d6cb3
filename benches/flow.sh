#!/bin/bash
# ORFS on ihp-sg13g2 for the calibration logic, with its figures read back from the routed layout
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }

# COPY INPUTS
work=$(realpath "$SIGNOFF_DIR")
rm -rf "$work/flow" "$work/rtl" "$work/orfs"
mkdir -p "$work/flow" "$work/rtl" "$work/orfs"
cp flow/config.mk flow/*.sdc flow/*.tcl "$work/flow/"
cp rtl/puttank_cal.sv "$work/rtl/"

# RUN THE FLOW
# The default target stops after the final report; lvs is never run, because it fails as installed.
cd "$work/orfs"
config="$work/flow/config.mk"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work/orfs" >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: make failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow_wall_s = $(( $(date +%s) - start ))"

results="$work/orfs/results/ihp-sg13g2/puttank_cal/base"
logs="$work/orfs/logs/ihp-sg13g2/puttank_cal/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -s "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# ROUTING VIOLATIONS
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || { echo "flow: no violation count in 5_2_route.json" >&2; exit 1; }

# TIMING AT BOTH CORNERS
export RESULTS_DIR="$results"
export CALIBRATION_SDC="$work/flow/constraint.sdc"
export SLOW_LIB_FILES="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
export FAST_LIB_FILES="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
openroad -no_init -threads 2 -exit "$work/flow/report.tcl" >"$work/report.log" 2>&1 || {
  tail -n 20 "$work/report.log" >&2; echo "flow: timing report failed" >&2; exit 1; }
figures=$(grep -E '^[a-z0-9_]+ = -?[0-9.]+$' "$work/report.log" || true)
echo "$figures"

worst=$(awk '/_slack_(slow|fast)_ns = / { n++; if (n == 1 || $3 < w) w = $3 } END { if (n == 4) print w }' <<<"$figures")
[ -n "$worst" ] || { echo "flow: fewer than four slacks in $work/report.log" >&2; exit 1; }
cpu=$(cat "$logs"/*.log | awk '/CPU time: user/ { for (i = 1; i < NF; i++) if ($i == "user" || $i == "sys") t += $(i + 1) } END { printf "%.1f", t }')
echo "flow_cpu_s = $cpu"
echo "worst_slack_ns = $worst"
echo "route_violations = $violations"
