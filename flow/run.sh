#!/bin/bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
export PROJECT_ROOT=$PWD

flow_home=${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}
# A parent make's job server and flags would reach the flow's own make, which
# then ran its steps out of order under make test.
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -f "$flow_home/Makefile" -C "$flow_home" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    exit 1
fi

# FIGURES
# The flow's own metrics: worst slack over both corners after the final
# extraction, and the violations left by the detailed router.
logs=$work/logs/sky130hd/decimator/base
reports=$work/reports/sky130hd/decimator/base
cat "$reports/6_corner_slack.rpt"
python3 - "$logs/6_report.json" "$logs/5_2_route.json" <<'PYTHON'
import json
import math
import sys

finish = json.load(open(sys.argv[1]))
route = json.load(open(sys.argv[2]))
figures = {
    "setup_slack_ns": float(finish["finish__timing__setup__ws"]),
    "hold_slack_ns": float(finish["finish__timing__hold__ws"]),
    "route_violations": int(route["detailedroute__route__drc_errors"]),
}
for name, value in figures.items():
    if not math.isfinite(value):
        sys.exit(f"{name} reads {value}")
    print(f"{name} = {value:g}")
PYTHON
