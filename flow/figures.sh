#!/usr/bin/env bash
set -euo pipefail

[ $# -eq 3 ] || { echo "usage: figures.sh TIMING_LOG ROUTE_DRC_REPORT ROUTE_LOG" >&2; exit 2; }
timing=$1
report=$2
route_log=$3

fail() {
    echo "flow: $*" >&2
    exit 1
}

for file in "$timing" "$report" "$route_log"; do
    [ -f "$file" ] || fail "no $file"
done

figures() {
    awk -v name="$1" '$1 == "figure" && $2 == name { print $NF }' "$timing"
}

worst() {
    local values count
    values=$(figures "$1")
    count=$(echo "$values" | grep -cE '^-?[0-9]+\.[0-9]+$' || true)
    [ "$count" -eq 2 ] || fail "expected $1 slack at two corners, found: $values"
    echo "$values" | sort -g | head -n 1
}

setup=$(worst setup)
hold=$(worst hold)
antennas=$(figures antenna_nets)
derate=$(figures derate_pct)
[[ $antennas =~ ^[0-9]+$ ]] || fail "no antenna count in $timing"
[[ $derate =~ ^[0-9]+$ ]] || fail "no derate in $timing"

# route violations, from the report and from the log's last iteration
# The report is empty when none is left, and its entries start with spaces.
reported=$(grep -cE '^[[:space:]]*violation type' "$report" || true)
logged=$(sed -nE 's/.*DRT-0199\].*Number of violations = ([0-9]+).*/\1/p' "$route_log" | tail -n 1)
[[ $logged =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
[ "$reported" -eq "$logged" ] || fail "the report lists $reported violations, the log $logged"

echo "violations = $((logged + antennas))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "derate_pct = $derate"
