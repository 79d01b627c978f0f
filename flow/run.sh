#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
work=$root/build/flow
results=$work/results/ihp-sg13g2/tdc_control/base
logs=$work/logs/ihp-sg13g2/tdc_control/base
reports=$work/reports/ihp-sg13g2/tdc_control/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# a stale run would hide a change to the rtl or the set-up, so every run starts empty
rm -rf "$work"
mkdir -p "$work"

# stock flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi

# slack with derate, antennas
if ! RESULTS_DIR=$results \
        SLOW_LIB_FILE=$lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        FAST_LIB_FILE=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        openroad -exit -no_init -no_splash "$root/flow/timing.tcl" > "$work/timing.log" 2>&1; then
    tail -n 20 "$work/timing.log" >&2
    fail "timing stopped, see $work/timing.log"
fi

figures() {
    awk -v name="$1" '$1 == "figure" && $2 == name { print $NF }' "$work/timing.log"
}

worst() {
    local values count
    values=$(figures "$1")
    count=$(echo "$values" | grep -cE '^-?[0-9.]+(e[-+]?[0-9]+)?$' || true)
    [ "$count" -eq 2 ] || fail "expected $1 slack at two corners, found: $values"
    echo "$values" | sort -g | head -n 1
}

setup=$(worst setup)
hold=$(worst hold)
antennas=$(figures antenna_nets)
derate=$(figures derate_pct)
[[ $antennas =~ ^[0-9]+$ ]] || fail "no antenna count in $work/timing.log"
[[ $derate =~ ^[0-9]+$ ]] || fail "no derate in $work/timing.log"

# detailed route violations, from the report and from the log's last iteration
[ -f "$reports/5_route_drc.rpt" ] || fail "no $reports/5_route_drc.rpt"
[ -f "$logs/5_2_route.log" ] || fail "no $logs/5_2_route.log"
reported=$(grep -cE '^[[:space:]]*violation type' "$reports/5_route_drc.rpt" || true)
logged=$(sed -nE 's/.*DRT-0199\].*Number of violations = ([0-9]+).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $logged =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.log"
[ "$reported" -eq "$logged" ] || fail "the report lists $reported violations, the log $logged"

# cpu of the flow and timing processes, from their rusage
# times runs in this shell, as in a pipe it would see no children
times > "$work/times.txt"
cpu=$(awk 'NR == 2 {
    seconds = 0
    for (field = 1; field <= 2; field++) { split($field, part, /[ms]/); seconds += part[1] * 60 + part[2] }
    printf "%.0f", seconds }' "$work/times.txt")
[[ $cpu =~ ^[0-9]+$ ]] || fail "no cpu time from times"
echo "# cpu flow: $cpu s, wall $SECONDS s"

echo "violations = $((logged + antennas))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "derate_pct = $derate"
