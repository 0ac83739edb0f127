#!/usr/bin/env bash
# Sequencer flow on ihp-sg13g2
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
platform=ihp-sg13g2
design=sequencer

# Start from an empty work area
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}

# Run the stock flow to the final report
echo "flow: ORFS $platform, work area $work"
start=$(date +%s)
if ! make -C "$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 \
        finish 2>&1 | tee "$work/make.log" | sed -un 's/^Running .*, stage /flow: stage /p'; then
    tail -n 30 "$work/make.log"
    echo "flow: make failed, see $work/make.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Read slack and violations from the flow's own metrics
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base
python3 - "$logs" "$reports" <<'PY'
import json, re, sys
from pathlib import Path

logs, reports = Path(sys.argv[1]), Path(sys.argv[2])

def metric(name, key):
    path = logs / name
    if not path.is_file():
        sys.exit(f"flow: {path} is missing")
    data = json.loads(path.read_text())
    if key not in data:
        sys.exit(f"flow: {key} is not in {path}")
    return float(data[key])

setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")
drc = metric("5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets")

# Check the setup figure against the final report, and name each worst path's corner
report = reports / "6_finish.rpt"
if not report.is_file():
    sys.exit(f"flow: {report} is missing")
text = report.read_text()
found = re.search(r"^worst slack max (-?\d+\.?\d*)\s*$", text, re.M)
if not found or abs(float(found.group(1)) - setup) > 0.01:
    sys.exit(f"flow: worst setup slack in {report} is unreadable or differs from the metrics")
for kind in ("min", "max"):
    section = re.search(rf"report_checks -path_delay {kind}\n-+\n(.*?)\n=====", text, re.S)
    corner = section and re.search(r"^Corner: (\S+)", section.group(1), re.M)
    if not corner:
        sys.exit(f"flow: no {kind} path in {report}")
    print(f"flow: worst {'hold' if kind == 'min' else 'setup'} path at the {corner.group(1)} corner")

print(f"flow: routing DRC {drc:.0f}, antenna nets {antenna:.0f}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {drc + antenna:.0f}")
PY
