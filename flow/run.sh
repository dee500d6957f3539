#!/usr/bin/env bash
# ARONA trim search through OpenROAD-flow-scripts
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

stop() {
    echo "run.sh: $1" >&2
    exit 1
}

# Check the tools and the kit
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || stop "FLOW_HOME does not hold OpenROAD-flow-scripts"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || stop "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || stop "$tool is not on the PATH"
done

# Start from an empty work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results}
log=$work/flow.log
: > "$log"

# Write the conb_1 padding that config.mk hooks into the placement stages
echo "set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1" > "$work/padding.tcl"

# Run the stages up to the final report
# make runs from the work folder and not from FLOW_HOME, because extraction
# writes a file into the current folder.
cd "$work"
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage" | tee -a "$log"
    if ! make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
            WORK_HOME="$work" NUM_CORES=2 "$stage" >> "$log" 2>&1; then
        tail -n 20 "$log" >&2
        stop "the flow failed at $stage, see $log"
    fi
done

# Read the figures from the flow's own metrics
logs=$work/logs/sky130hd/arona_sar/base
metric() {
    local file=$logs/$1
    [[ -f $file ]] || stop "$file is missing"
    python3 -c '
import json, math, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if type(value) not in (int, float) or not math.isfinite(value):
    sys.exit(1)
print(value)' "$file" "$2" 2> /dev/null || stop "$2 is missing or not a number in $file"
}

drc=$(metric 5_2_route.json detailedroute__route__drc_errors)
antenna=$(metric 5_2_route.json detailedroute__antenna__violating__nets)
setup=$(metric 6_report.json finish__timing__setup__ws)
hold=$(metric 6_report.json finish__timing__hold__ws)
[[ $drc =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] || stop "the violation counts $drc and $antenna are not whole numbers"

# Report them
echo "routed with $drc DRC violations and $antenna antenna violations"
echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
