#!/usr/bin/env bash
# ridgeband_cal through the kit's stock OpenROAD-flow-scripts on ihp-sg13g2, synthesis to the final stage
# (flow/config.mk, flow/ridgeband_cal.sdc), then the three figures of the specification's flow rows, each read
# from the flow's own metrics and reports:
#   violations      detailed routing's DRC count after its last iteration (metric
#                   detailedroute__route__drc_errors, logs/5_2_route.json; reports/5_route_drc.rpt must hold as
#                   many entries) plus the antenna check after detailed routing (metric
#                   detailedroute__antenna__violating__nets, same file)
#   setup_slack_ns  the final worst setup slack (metric finish__timing__setup__ws, logs/6_report.json); the final
#                   report (reports/6_finish.rpt, "report_checks -path_delay max") must give the same slack on a
#                   path of the slow corner
#   hold_slack_ns   the final worst hold slack (metric finish__timing__hold__ws, logs/6_report.json); the final
#                   report ("report_checks -path_delay min") must give the same slack on a path of the fast corner
# The flow's metrics take the worst over both of its corners; the report names the corner that the worst path
# belongs to, so the check ties each figure to its corner. A failed stage, a missing report or metric, a line that
# does not parse, or a corner or slack that does not match makes this script exit non-zero, printing no figure.
# The flow's `make lvs` (broken as installed) and `make drc` are not run: the latter, the kit's minimal KLayout
# deck on the final GDS, is a target beside the flow's stages, and on a hand run of this configuration
# (2026-12-23) it flagged only the deck's global density and fill-coverage rules (Activ, GatPoly, Metal1-5,
# TopMetal1-2), which hold for a whole chip, not for a 145 um block; every other rule gave 0, and the deck run
# by hand with its own switch densityRules=false gave 0 in all.
#
# Run from the project's root: bash flow/run.sh. Work folder: $SIGNOFF_DIR when signoff runs it, else build/flow.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set: the flow folder of the OpenROAD-flow-scripts}"
WORK=$(mkdir -p "${SIGNOFF_DIR:-$ROOT/build/flow}" && cd "${SIGNOFF_DIR:-$ROOT/build/flow}" && pwd)
ORFS=$WORK/orfs                     # WORK_HOME: logs, objects, reports and results, fresh on every run
rm -rf "$ORFS"
mkdir -p "$ORFS"
export TMPDIR=/tmp                  # Yosys's abc writes its temporary files there

cd "$ORFS"
log=$ORFS/flow.log
echo "note: ORFS run in $ORFS (log $log)"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$ORFS" > "$log" 2>&1; then
  tail -n 40 "$log"
  echo "error: the flow failed (log $log)"
  exit 1
fi

python3 - "$ORFS/logs/ihp-sg13g2/ridgeband_cal/base" "$ORFS/reports/ihp-sg13g2/ridgeband_cal/base" <<'EOF'
import json
import re
import sys
from pathlib import Path

logs, reports = Path(sys.argv[1]), Path(sys.argv[2])


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def metric(name, key, kind):
    path = logs / name
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        fail(f"{path}: {err}")
    if key not in data:
        fail(f"{path} has no metric {key}")
    try:
        value = kind(data[key])
    except (TypeError, ValueError):
        fail(f"{path}: {key} = {data[key]!r} does not parse")
    if kind is float and value != value:
        fail(f"{path}: {key} is not a number")
    return value


def worst_path(section):
    """The slack and corner of the worst path in one report_checks section of 6_finish.rpt."""
    path = reports / "6_finish.rpt"
    try:
        text = path.read_text()
    except OSError as err:
        fail(f"{path}: {err}")
    head = f"finish report_checks -path_delay {section}\n"
    if head not in text:
        fail(f"{path} has no section 'report_checks -path_delay {section}'")
    body = text.split(head, 1)[1].split("\n=====", 1)[0]
    paths = []
    for block in body.split("Startpoint:")[1:]:
        corner = re.search(r"^Corner: (\S+)$", block, re.M)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        if not corner or not slack:
            fail(f"{path}: a path of 'report_checks -path_delay {section}' without its corner or slack")
        paths.append((float(slack.group(1)), corner.group(1)))
    if not paths:
        fail(f"{path}: no path in 'report_checks -path_delay {section}'")
    return min(paths)


# violations: detailed routing's DRC count, and the antenna check after detailed routing
drc = metric("5_2_route.json", "detailedroute__route__drc_errors", int)
antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets", int)
rpt = reports / "5_route_drc.rpt"
try:
    listed = len(re.findall(r"^\s*violation type:", rpt.read_text(), re.M))
except OSError as err:
    fail(f"{rpt}: {err}")
if listed != drc:
    fail(f"{rpt} lists {listed} violations, the metric says {drc}")
print(f"note: detailed routing DRC {drc}, antenna violating nets {antenna} (logs/5_2_route.json)")

# slack: the final report's metrics (worst over both corners), tied to their corner by the final report
checks = {"setup": ("max", "slow"), "hold": ("min", "fast")}
slacks = {}
for kind, (section, corner) in checks.items():
    ws = metric("6_report.json", f"finish__timing__{kind}__ws", float)
    slack, where = worst_path(section)
    if where != corner:
        fail(f"the worst {kind} path of 6_finish.rpt is at the {where} corner, not the {corner} one")
    if abs(slack - ws) > 0.0051:
        fail(f"6_finish.rpt's worst {kind} slack {slack} does not match finish__timing__{kind}__ws {ws}")
    slacks[kind] = ws
    print(f"note: worst {kind} path at the {where} corner, slack {slack:.2f} ns (reports/6_finish.rpt)")

for name in ("max_slew", "max_cap", "max_fanout"):
    print(f"note: final {name} violations {metric('6_report.json', f'finish__timing__drv__{name}', int)}")

print(f"violations = {drc + antenna}")
print(f"setup_slack_ns = {slacks['setup']:.4f}")
print(f"hold_slack_ns = {slacks['hold']:.4f}")
EOF
