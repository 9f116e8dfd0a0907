#!/bin/sh
set -u
start=$(date +%s)
root=$(cd "$(dirname "$0")/.." && pwd)
build=${SIGNOFF_DIR:-$root/build/flow}
config=$root/flow/config.mk

fail() {
    echo "flow: $*" >&2
    exit 1
}

number() {
    printf '%s\n' "$1" | grep -Eq '^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
}

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$config" FLOW_HOME="$FLOW_HOME" WORK_HOME="$build" NUM_CORES=2 "$@"
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# FLOW
# Every run starts afresh, so that no report of an earlier run is read.
for dir in results logs reports objects; do
    rm -rf "$build/$dir/sky130hd/mrt_ctrl"
done
mkdir -p "$build"
orfs finish > "$build/flow.log" 2>&1 || {
    tail -n 30 "$build/flow.log" >&2
    fail "the flow stopped (log: $build/flow.log)"
}

results=$build/results/sky130hd/mrt_ctrl/base
logs=$build/logs/sky130hd/mrt_ctrl/base
reports=$build/reports/sky130hd/mrt_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$logs/6_report.json" \
            "$reports/6_finish.rpt"; do
    [ -s "$file" ] || fail "missing $file"
done

# CORNERS
# Each corner is timed alone, in a session of its own, as sign-off does.
setup=""
hold=""
unconstrained=0
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    lib=$(orfs -s "print-$variable" 2>/dev/null | sed -n "s/^$variable: *//p")
    [ -s "$lib" ] || fail "no Liberty for the $corner corner"
    log=$build/sta_$corner.log
    MRT_LIB=$lib MRT_RESULTS=$results MRT_SDC=$root/flow/mrt_ctrl.sdc \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" > "$log" 2>&1 \
        || fail "timing at the $corner corner failed (log: $log)"
    grep -q '^\[ERROR' "$log" && fail "timing at the $corner corner reported an error (log: $log)"

    corner_setup=$(sed -n 's/^setup = //p' "$log")
    corner_hold=$(sed -n 's/^hold = //p' "$log")
    corner_unconstrained=$(sed -n 's/^unconstrained = //p' "$log")
    antennas=$(sed -n 's/^antennas = //p' "$log")
    for value in "$corner_setup" "$corner_hold" "$corner_unconstrained" "$antennas"; do
        number "$value" || fail "unread figure '$value' at the $corner corner (log: $log)"
    done

    # An empty timing graph gives an infinite slack.
    awk -v s="$corner_setup" -v h="$corner_hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' \
        || fail "no timed path at the $corner corner (log: $log)"

    awk -v c="$corner" -v s="$corner_setup" -v h="$corner_hold" \
        'BEGIN { printf "%s corner: setup slack %.3f ns, hold slack %.3f ns\n", c, s, h }'
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b ? a : b) }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b ? a : b) }')
    [ "$corner_unconstrained" -gt "$unconstrained" ] && unconstrained=$corner_unconstrained
    fast_lib=$lib
done

# ROUTING
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json")
number "$drc" || fail "unread detailed-route violation count in $logs/5_2_route.json"

# LEAKAGE
# The leakage column of the Total row of report_power at the fast corner, in the flow's final report, is
# divided by the fast Liberty's nominal supply.
leakage_w=$(awk '/^Corner: / { corner = $2 } corner == "fast" && $1 == "Total" { print $4; exit }' \
    "$reports/6_finish.rpt")
number "$leakage_w" || fail "unread fast-corner leakage in $reports/6_finish.rpt"
vdd=$(sed -n 's/^ *nom_voltage *: *\([0-9.]*\).*/\1/p' "$fast_lib" | head -n 1)
number "$vdd" || fail "no nominal voltage in $fast_lib"

# CELLS
instances=$(sed -n 's/.*"finish__design__instance__count__stdcell": *\([0-9][0-9]*\).*/\1/p' "$logs/6_report.json")
taps=$(sed -n 's/.*"finish__design__instance__count__class:tap_cell": *\([0-9][0-9]*\).*/\1/p' "$logs/6_report.json")
number "$instances" && number "${taps:-none}" && echo "cells: $((instances - taps)) (taps and fillers left out)"
echo "run_s = $(($(date +%s) - start))"

# FIGURES
awk -v s="$setup" -v h="$hold" -v r="$((drc + antennas))" -v l="$leakage_w" -v v="$vdd" -v u="$unconstrained" 'BEGIN {
    printf "setup_slack_ns = %.3f\n", s
    printf "hold_slack_ns = %.3f\n", h
    printf "route_violations = %d\n", r
    printf "logic_leakage_na = %.1f\n", l / v * 1e9
    printf "unconstrained_endpoints = %d\n", u
}'
