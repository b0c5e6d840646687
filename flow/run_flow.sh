#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FARMS_FLOW_DIR:-${SIGNOFF_DIR:-$root/build}/flow}
rm -rf "$work"
mkdir -p "$work"

# ROUTED SEQUENCER
export FARMS_ROOT=$root
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# FIGURES FROM THE FLOW'S REPORTS
# The finish report's worst slacks cover both corners, and the router's count is its last iteration.
logs="$work/logs/sky130hd/farms_bist/base"
python3 - "$logs/6_report.json" "$logs/5_2_route.json" <<'PYTHON'
import json
import sys

finish = json.load(open(sys.argv[1]))
route = json.load(open(sys.argv[2]))
figures = {
    "setup_slack_ns": finish.get("finish__timing__setup__ws"),
    "hold_slack_ns": finish.get("finish__timing__hold__ws"),
    "route_violations": route.get("detailedroute__route__drc_errors"),
}
missing = [name for name, value in figures.items() if not isinstance(value, (int, float))]
if missing:
    sys.exit("not in the flow's reports: " + ", ".join(missing))
for name, value in figures.items():
    print(f"{name} = {value:.4g}")
PYTHON
