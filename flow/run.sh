#!/usr/bin/env bash
# ==============================================================================
# run.sh                      Sequencer through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail
export TMPDIR=/tmp

fail() {
    echo "error: $*"
    exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# A finished work folder as the argument is read without running the flow.
home=${1:-}
if [[ -z $home ]]; then
    home=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs
    rm -rf "$home"
    mkdir -p "$home"
    if ! make -C "$home" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" \
        WORK_HOME="$home" NUM_CORES=2 finish > "$home/flow.log" 2>&1; then
        tail -n 5 "$home/flow.log" >&2
        fail "the flow stopped, see $home/flow.log"
    fi
fi

reports=$home/reports/sky130hd/sequencer/base
logs=$home/logs/sky130hd/sequencer/base
number='^-?[0-9]+(\.[0-9]+)?$'

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
slack=$reports/6_corner_slack.rpt
[[ -f $slack ]] || fail "no slack report $slack"
grep -qx 'constraints clean' "$slack" || fail "check_setup is not clean, see the flow's 6_report.log"

declare -A figures

for check in setup hold; do
    worst=""
    for corner in slow fast; do
        value=$(awk -v corner=$corner -v check=$check '$1 == corner && $2 == check { print $3 }' "$slack")
        [[ $value =~ $number ]] || fail "no single $check slack for $corner in $slack"
        worst=$(awk -v a="$value" -v b="${worst:-$value}" 'BEGIN { print (a < b) ? a : b }')
    done
    figures[${check}_slack_ns]=$worst
done

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# The metric and the router's last count must agree, so that a stale or
# truncated log is caught.
[[ -f $reports/5_route_drc.rpt ]] || fail "no DRC report in $reports"
metrics=$logs/5_2_route.json
[[ -f $metrics ]] || fail "no routing metrics $metrics"
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]\+\).*/\1/p' "$metrics")
[[ $violations =~ ^[0-9]+$ ]] || fail "no single violation count in $metrics"
[[ -f $logs/5_2_route.log ]] || fail "no routing log in $logs"
last=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]\+\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $last == "$violations" ]] || fail "the route log's last count '$last' differs from the metric $violations"

figures[route_violations]=$violations

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
for name in setup_slack_ns hold_slack_ns route_violations; do
    echo "$name = ${figures[$name]}"
done
