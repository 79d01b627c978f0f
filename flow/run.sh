#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
work=$root/build/flow
results=$work/results/ihp-sg13g2/tdc_control/base
logs=$work/logs/ihp-sg13g2/tdc_control/base
reports=$work/reports/ihp-sg13g2/tdc_control/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
slow_lib=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# a stale run would hide a change to the rtl or the set-up, so every run starts empty
rm -rf "$work"
mkdir -p "$work"

# stock flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work" SLOW_LIB_FILES="$slow_lib" FAST_LIB_FILES="$fast_lib" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi

# slack with derate, antennas
if ! RESULTS_DIR=$results \
        SLOW_LIB_FILE=$slow_lib \
        FAST_LIB_FILE=$fast_lib \
        openroad -exit -no_init -no_splash "$root/flow/timing.tcl" > "$work/timing.log" 2>&1; then
    tail -n 20 "$work/timing.log" >&2
    fail "timing stopped, see $work/timing.log"
fi

# cpu of the flow and timing processes, from their rusage
# times runs in this shell, as in a pipe it would see no children
times > "$work/times.txt"
cpu=$(awk 'NR == 2 {
    seconds = 0
    for (field = 1; field <= 2; field++) { split($field, part, /[ms]/); seconds += part[1] * 60 + part[2] }
    printf "%.0f", seconds }' "$work/times.txt")
[[ $cpu =~ ^[0-9]+$ ]] || fail "no cpu time from times"
echo "# cpu flow: $cpu s, wall $SECONDS s"

"$root/flow/figures.sh" "$work/timing.log" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"
