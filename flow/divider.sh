#!/usr/bin/env bash
# clock_divider through OpenROAD-flow-scripts on sky130hd, and the figures of its routed layout
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/divider
results=$work/results/sky130hd/divider/base
kit_lib=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "divider.sh: $*" >&2
    exit 1
}

# One figure from a log, which must be a finite number.
figure() {
    local value
    value=$(sed -n "s/^$1 = //p" "$2" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no number for $1 in $2"
    echo "$value"
}

# The least of some numbers; an empty one (a figure that failed) stops it.
least() {
    python3 -c 'import sys; print(min(sys.argv[1:], key=float))' "$@"
}

[ -d "${FLOW_HOME:?}/platforms/sky130hd" ] || fail "no sky130hd platform in $FLOW_HOME"
[ -f "$root/rtl/clock_divider.sv" ] || fail "rtl/clock_divider.sv is missing"
for tool in make openroad yosys klayout python3; do
    command -v $tool > /dev/null || fail "$tool is not installed"
done

# flow
start=$(date +%s)
rm -rf "$work"
mkdir -p "$work"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/divider/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }
for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

# timing
# Each view is loaded alone, and the slow figures are the lesser of the two ss views (config.mk gives the choice).
for view in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95; do
    DIVIDER_RESULTS=$results DIVIDER_LIB=$kit_lib/sky130_fd_sc_hd__$view.lib DIVIDER_SDC=$root/flow/divider/divider.sdc \
        openroad -exit -no_init -no_splash "$root/flow/divider/judge.tcl" > "$work/judge_$view.log" 2>&1 \
        || { tail -n 20 "$work/judge_$view.log" >&2; fail "timing at $view failed"; }
done
setup_slow=$(least "$(figure setup_slack_ns "$work/judge_ss_n40C_1v60.log")" "$(figure setup_slack_ns "$work/judge_ss_100C_1v60.log")")
hold_slow=$(least "$(figure hold_slack_ns "$work/judge_ss_n40C_1v60.log")" "$(figure hold_slack_ns "$work/judge_ss_100C_1v60.log")")
setup_fast=$(figure setup_slack_ns "$work/judge_ff_n40C_1v95.log")
hold_fast=$(figure hold_slack_ns "$work/judge_ff_n40C_1v95.log")
worst=$(least "$setup_slow" "$hold_slow" "$setup_fast" "$hold_fast")
area=$(figure area_um2 "$work/judge_ff_n40C_1v95.log")
cells=$(figure cells "$work/judge_ff_n40C_1v95.log")

# violations
# The router's report lists each violation it left, and is empty when there are none, so its count must agree with
# the router's own metric.
drc_report=$work/reports/sky130hd/divider/base/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no $drc_report"
drc=$(grep -c '^ *violation type' "$drc_report" || true)
drc_metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$work/logs/sky130hd/divider/base/5_2_route.json") || fail "no DRC count in the router's metrics"
[ "$drc" = "$drc_metric" ] || fail "the router reports $drc_metric DRC violations and its report lists $drc"
antenna=$(figure antenna_nets "$work/judge_ff_n40C_1v95.log")

# netlist
# The channel benches simulate the committed cells/clock_divider.spice, which the sign-off hands over as
# $SIGNOFF_NETLIST; every cell or connection that differs from this run's routed netlist is counted.
python3 "$root/flow/gates_to_spice.py" "$results/6_final.v" --ports clk reset slow clk_out -o "$work/clock_divider.spice" \
    || fail "the routed netlist does not convert to SPICE"
committed=${SIGNOFF_NETLIST:-$root/cells/clock_divider.spice}
differences=$(python3 - "$work/clock_divider.spice" "$committed" <<'END'
import collections, re, sys
from pathlib import Path
def cells(path):
    text = Path(path).read_text()
    found = re.search(r"(?ims)^\.subckt\s+clock_divider\s+[^\n]*\n(.*?)^\.ends", text)
    if not found:
        sys.exit(f"no clock_divider subcircuit in {path}")
    return collections.Counter(" ".join(line.split()[1:]) for line in found.group(1).splitlines()
                               if line.strip() and not line.startswith("*"))
fresh, committed = cells(sys.argv[1]), cells(sys.argv[2])
print(sum(((fresh - committed) + (committed - fresh)).values()))
END
) || fail "the netlists can't be compared"

echo "violations = $((drc + antenna))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "worst_slack_ns = $worst"
echo "area_um2 = $area"
echo "cells = $cells"
echo "netlist_differences = $differences"
echo "divider.sh: $(($(date +%s) - start)) s" >&2
