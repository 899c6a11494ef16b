#!/usr/bin/env bash
# sar_control through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_make=(make -f "${FLOW_HOME:?FLOW_HOME must name the flow}/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
           WORK_HOME="$work")
results=$work/results/ihp-sg13g2/sar_control/base
reports=$work/reports/ihp-sg13g2/sar_control/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done

# Start from an empty build
rm -rf "$work"
mkdir -p "$work"

# Run synthesis to detailed routing
echo "flow: stock flow from synthesis to routing, log in $work/flow.log" >&2
if ! "${flow_make[@]}" route >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the stock flow failed"
fi
test -s "$results/5_route.odb" || fail "missing $results/5_route.odb"
test -f "$reports/5_route_drc.rpt" || fail "missing $reports/5_route_drc.rpt"

# Ask the flow for its corner libraries and extraction rules
flow_variable() {
    "${flow_make[@]}" -s "print-$1" | sed -n "s/^$1: *//p"
}
slow_liberty=$(flow_variable SLOW_LIB_FILES)
fast_liberty=$(flow_variable FAST_LIB_FILES)
rcx_rules=$(flow_variable RCX_RULES)
test -n "$slow_liberty" -a -n "$fast_liberty" -a -n "$rcx_rules" || fail "the flow names no corner libraries or extraction rules"

# Extract and count the routed design
echo "flow: extracting the routed design" >&2
export ROUTED_ODB=$results/5_route.odb ROUTED_SPEF=$work/sar_control.spef FLOW_SDC=$root/flow/constraint.sdc
FIGURES=$work/routed.txt RCX_RULES=$rcx_rules \
    openroad -exit -no_init -threads 2 "$root/flow/routed.tcl" >"$work/routed.log" 2>&1 ||
    fail "extraction failed, see $work/routed.log"

# Time each corner on its own
for corner in slow fast; do
    echo "flow: timing the $corner corner" >&2
    liberty=${corner}_liberty
    mkdir -p "$work/$corner"
    FIGURES=$work/$corner/figures.txt CORNER_LIBERTY=${!liberty} CORNER_REPORTS=$work/$corner \
        openroad -exit -no_init -threads 2 "$root/flow/corner.tcl" >"$work/$corner/timing.log" 2>&1 ||
        fail "timing failed at the $corner corner, see $work/$corner/timing.log"
done

# Read one figure from a file
# A figure that is missing, repeated, not a number or out of range stops the run.
figure() {
    local file=$1 name=$2 values
    test -s "$file" || fail "missing $file"
    values=$(sed -n "s/^$name = //p" "$file")
    test "$(printf '%s\n' "$values" | grep -c .)" -eq 1 || fail "no single $name in $file"
    [[ $values =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$name in $file is not a number: $values"
    awk -v value="$values" 'BEGIN { exit !(value > -1e6 && value < 1e6) }' || fail "$name in $file is out of range: $values"
    echo "$values"
}

# Collect the figures
setup=$(figure "$work/slow/figures.txt" setup_slack_ns)
hold=$(figure "$work/fast/figures.txt" hold_slack_ns)
cells=$(figure "$work/routed.txt" cells)
core_area=$(figure "$work/routed.txt" core_area_um2)
antenna=$(figure "$work/routed.txt" antenna_nets)
drc=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
[[ $drc =~ ^[0-9]+$ ]] || fail "cannot count the violations in $reports/5_route_drc.rpt"

# Print the figures
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "cells = $cells"
echo "core_area_um2 = $core_area"
