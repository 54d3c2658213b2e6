#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
export TMPDIR=/tmp

work=build/flow
results=$work/results/sky130hd/lesgain_logic/base
logs=$work/logs/sky130hd/lesgain_logic/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# flow, from scratch
rm -rf "$work"
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi

# routing
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable violation count: $violations"

# one session for each corner
declare -A figures
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/figures_$corner.log
    if ! FLOW_RESULTS=$results FLOW_LIBERTY=$lib openroad -no_init -no_splash -exit flow/figures.tcl > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner stopped, see $log"
    fi
    for name in setup_slack_ns hold_slack_ns logic_power_mw cells; do
        value=$(awk -v name="$name" '$1 == "figure" && $2 == name { print $3 }' "$log")
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $name at the $corner corner in $log"
        figures[$name,$corner]=$value
    done
done

worse() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

# figures
echo "route_violations = $violations"
echo "setup_slack_ns = $(worse "${figures[setup_slack_ns,slow]}" "${figures[setup_slack_ns,fast]}")"
echo "hold_slack_ns = $(worse "${figures[hold_slack_ns,slow]}" "${figures[hold_slack_ns,fast]}")"
for corner in slow fast; do
    echo "setup_slack_${corner}_ns = ${figures[setup_slack_ns,$corner]}"
    echo "hold_slack_${corner}_ns = ${figures[hold_slack_ns,$corner]}"
done
echo "# power at the fast corner (ff, -40 C, 1.95 V), with OpenSTA's default activity"
echo "logic_power_mw = ${figures[logic_power_mw,fast]}"
echo "cells = ${figures[cells,slow]}"
