#!/usr/bin/env bash
# flow bench: ldo_ctrl through the stock OpenROAD flow on sky130hd, and its figures
set -euo pipefail
cd "$(dirname "$0")/.."

export TMPDIR=/tmp
# two threads, since the machine is shared
export NUM_CORES=2
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PROJECT_ROOT=$PWD
work=$PROJECT_ROOT/build/flow
reports=$work/reports/sky130hd/ldo_ctrl/base
logs=$work/logs/sky130hd/ldo_ctrl/base

# The flow starts afresh, because it does not rebuild on a change of its configuration.
rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work" \
  >"$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; echo "flow: the flow failed" >&2; exit 1; }

# slack NAME CORNER: the worse of setup and hold at one corner
slack() {
  local line
  line=$(grep -E "^$2 setup_ns -?[0-9.]+ hold_ns -?[0-9.]+$" "$reports/6_corner_slack.rpt") ||
    { echo "flow: no $2 line in 6_corner_slack.rpt" >&2; exit 1; }
  echo "$line" | awk -v name="$1" '{ print name " = " ($3 < $5 ? $3 : $5) }'
}

# metric FILE KEY: one number from the flow's metrics
metric() {
  python3 - "$logs/$1" "$2" <<'PYTHON'
import json, sys
path, key = sys.argv[1], sys.argv[2]
value = json.load(open(path)).get(key)
if not isinstance(value, (int, float)):
    sys.exit(f"flow: {key} is missing from {path}")
print(value)
PYTHON
}

cat "$reports/6_corner_slack.rpt"
slack slack_slow_ns slow
slack slack_fast_ns fast
drc=$(metric 5_2_route.json detailedroute__route__drc_errors)
antenna=$(metric 5_2_route.json detailedroute__antenna__violating__nets)
echo "routing violations $drc, antenna violations $antenna"
echo "violations = $((drc + antenna))"
cells=$(metric 6_report.json finish__design__instance__count__stdcell)
taps=$(metric 6_report.json finish__design__instance__count__class:tap_cell)
area=$(metric 6_report.json finish__design__instance__area__stdcell)
echo "standard cells $cells, of which $taps are taps, in $area um2 (fill left out)"
