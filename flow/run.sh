#!/bin/sh
set -eu

root=$(pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2

# FLOW
# The flow writes the parasitics' totals into its working folder, so it runs from inside build/.
# Yosys's abc can hang under a long TMPDIR.
rm -rf "$work"
mkdir -p "$work"
(cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1) || { tail -n 40 "$work/flow.log" >&2; exit 1; }

# REPORTS
results=$work/results/ihp-sg13g2/ctrl/base
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    LIBERTY=$liberty RESULTS=$results SDC=$root/flow/ctrl.sdc \
        openroad -no_init -exit "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 \
        || { tail -n 20 "$work/report_$corner.log" >&2; exit 1; }
done

figure() {
    value=$(sed -n "s/^$1 = \([-0-9.]*\)\$/\1/p" "$work/report_$2.log")
    if [ -z "$value" ]; then
        echo "no $1 in $work/report_$2.log" >&2
        exit 1
    fi
    echo "$value"
}
setup_slow=$(figure setup_slack_ns slow)
setup_fast=$(figure setup_slack_ns fast)
hold_slow=$(figure hold_slack_ns slow)
hold_fast=$(figure hold_slack_ns fast)
route=$(figure route_violations slow)
antenna=$(figure antenna_violations slow)

echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(echo "$setup_slow $setup_fast" | awk '{print ($1 < $2) ? $1 : $2}')"
echo "hold_slack_ns = $(echo "$hold_slow $hold_fast" | awk '{print ($1 < $2) ? $1 : $2}')"
echo "route_violations = $route"
echo "antenna_violations = $antenna"
echo "violations = $((route + antenna))"
