#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  -  stock OpenROAD flow of dac_logic with its figures
# ------------------------------------------------------------------------------
# Prints setup_slack_ns, hold_slack_ns and route_violations for the flow
# bench of signoff/dac.toml; exits non-zero, with no figure, on any failure.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-4}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Clean work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Stock flow
# make runs from the work folder, so that nothing lands under FLOW_HOME.
start=$(date +%s.%N)
status=0
/usr/bin/time -f "%e %U %S %M" -o "$work/time.txt" \
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        FLOW_ROOT="$root" \
        WORK_HOME="$work" \
        FLOW_VARIANT=base \
        NUM_CORES="$cores" \
        finish > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: stock flow failed (exit $status), log in $work/flow.log" >&2
    exit 1
fi
read -r wall user system memory < "$work/time.txt"
awk -v w="$wall" -v u="$user" -v s="$system" -v m="$memory" 'BEGIN {
    printf "flow: %.1f min wall, %.1f min CPU, %.0f MB peak\n", w / 60, (u + s) / 60, m / 1024 }'

# Figures from the routed block
results=$work/results/sky130hd/dac_logic/base
reports=$work/reports/sky130hd/dac_logic/base
FLOW_ROOT="$root" FLOW_RESULTS="$results" FLOW_REPORTS="$reports" \
    openroad -no_init -no_splash -exit -threads "$cores" \
    -log "$work/figures.log" "$root/flow/figures.tcl" > /dev/null 2>&1 || {
        tail -n 30 "$work/figures.log" >&2
        echo "flow: figures script failed, log in $work/figures.log" >&2
        exit 1
    }
grep -E '^(setup_slack_ns|hold_slack_ns|route_violations|drc_violations|antenna_violations|unrouted_nets|cells) = ' \
    "$work/figures.log" > "$work/figures.txt" || true
if [ "$(grep -cE '^(setup_slack_ns|hold_slack_ns|route_violations) = ' "$work/figures.txt")" -ne 3 ]; then
    echo "flow: figures missing from $work/figures.log" >&2
    exit 1
fi
cat "$work/figures.txt"
