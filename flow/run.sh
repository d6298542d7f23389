#!/bin/bash
# Wake sequencer through the stock OpenROAD flow

set -euo pipefail

# Check the environment
for name in FLOW_HOME PDK_ROOT SIGNOFF_DIR; do
    if [ -z "${!name:-}" ]; then
        echo "flow: $name is not set" >&2
        exit 1
    fi
done
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$SIGNOFF_DIR"
work=$(cd "$SIGNOFF_DIR" && pwd)
logs=$work/logs/sky130hd/tavbuf_seq/base
results=$work/results/sky130hd/tavbuf_seq/base

# Start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/runtime" "$work/flow.log"

# Give the flow's image writer a private runtime folder
mkdir -m 700 "$work/runtime"
export XDG_RUNTIME_DIR=$work/runtime

# Run the stages in order
# Every stage runs in the work folder, and the whole make output goes to flow.log.
start=$SECONDS
cd "$work"
for stage in synth floorplan place cts route finish; do
    echo "flow: running $stage"
    stage_start=$SECONDS
    if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" "$stage" >> "$work/flow.log" 2>&1; then
        echo "flow: $stage failed, see $work/flow.log" >&2
        tail -n 20 "$work/flow.log" >&2
        exit 1
    fi
    echo "flow: $stage done in $((SECONDS - stage_start)) s"
done
echo "flow: whole flow done in $((SECONDS - start)) s"

# Check the final netlist for the chain and the clock gate
netlist=$results/6_final.v
[ -f "$netlist" ] || { echo "flow: no final netlist $netlist" >&2; exit 1; }
missing=0
for cell in delay_fast:clkdlybuf4s50_1 delay_0:clkdlybuf4s50_1 delay_1:clkdlybuf4s50_1 \
    delay_2:clkdlybuf4s50_1 delay_3:clkdlybuf4s50_1 delay_4:clkdlybuf4s50_1 \
    delay_5:clkdlybuf4s50_1 clock_gate:dlclkp_1; do
    name=${cell%%:*}
    type=${cell##*:}
    if ! grep -Eq "^ *sky130_fd_sc_hd__$type +$name +\\(" "$netlist"; then
        echo "flow: $name ($type) is missing from the final netlist" >&2
        missing=1
    fi
done
[ "$missing" = 0 ] || exit 1
echo "flow: final netlist holds the delay chain and the clock gate"

# Check that no dlygate4sd3_1 came back
# Its pfets leak 1.7 uA each in power-down at slow devices, 1.98 V and 85 C.
if grep -Eq "^ *sky130_fd_sc_hd__dlygate4sd3_1 " "$netlist"; then
    echo "flow: the final netlist holds dlygate4sd3_1, which leaks at slow corners" >&2
    exit 1
fi
echo "flow: final netlist holds no dlygate4sd3_1"

# Read the figures
# The metrics are in the flow's time unit, which the floorplan's metrics name.
python3 - "$logs" <<'PYTHON'
import json
import math
import sys

logs = sys.argv[1]

def load(name):
    path = f"{logs}/{name}"
    try:
        with open(path) as handle:
            return json.load(handle), path
    except (OSError, ValueError) as error:
        sys.exit(f"flow: cannot read {path}: {error}")

def number(metrics, key, path):
    if key not in metrics:
        sys.exit(f"flow: {key} is missing from {path}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow: {key} in {path} is {value!r}, not a number")
    return value

# Convert the time unit to ns
floorplan, floorplan_path = load("2_1_floorplan.json")
unit = floorplan.get("run__flow__platform__time_units")
to_ns = {"1ns": 1.0, "1ps": 1e-3}.get(unit)
if to_ns is None:
    sys.exit(f"flow: time unit {unit!r} in {floorplan_path} is not understood")
print(f"flow: metrics are in {unit}")

report, report_path = load("6_report.json")
route, route_path = load("5_2_route.json")
setup = number(report, "finish__timing__setup__ws", report_path) * to_ns
hold = number(report, "finish__timing__hold__ws", report_path) * to_ns
violations = number(route, "detailedroute__route__drc_errors", route_path)
if violations != int(violations) or violations < 0:
    sys.exit(f"flow: detailedroute__route__drc_errors in {route_path} is {violations!r}, not a count")

# Read the disable order at each corner of config.mk
# Both arrivals count from en's fall at its port (flow/disable_order.tcl).
margins = []
for corner in ("slow", "fast"):
    clear = number(report, f"finish__timing__disable__clear_arrival__corner:{corner}", report_path) * to_ns
    outputs = number(report, f"finish__timing__disable__output_arrival__corner:{corner}", report_path) * to_ns
    if clear <= 0 or outputs <= 0:
        sys.exit(f"flow: the disable arrivals at {corner} in {report_path} are not both positive")
    print(f"flow: at {corner}, en's fall reaches the amp_on clear after {clear:.3f} ns, "
          f"mute and charge after {outputs:.3f} ns")
    margins.append(clear - outputs)
margin = min(margins)

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {int(violations)}")
print(f"disable_margin_ns = {margin:.3f}")
PYTHON
