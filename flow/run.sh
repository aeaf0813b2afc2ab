#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   stock OpenROAD flow of cal_logic, slack and routing figures
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        BETONY_ROOT="$root" > "$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, log in $work/flow.log" >&2
    exit 1
fi

# figures from the flow's own metrics
logs=$work/logs/ihp-sg13g2/cal_logic/base
python3 - "$logs" <<'PYTHON'
import json
import sys

logs = sys.argv[1]
finish = json.load(open(f"{logs}/6_report.json"))
route = json.load(open(f"{logs}/5_2_route.json"))
figures = {
    "setup_slack_ns": finish["finish__timing__setup__ws"],
    "hold_slack_ns": finish["finish__timing__hold__ws"],
    "route_violations": route["detailedroute__route__drc_errors"],
    "antenna_nets": route["detailedroute__antenna__violating__nets"],
}
for name, value in figures.items():
    print(f"{name} = {float(value):g}")
PYTHON
