#!/usr/bin/env bash
# Runs the clock_divider testbench and prints its counts: exit 0 with a verdict (failures may be above 0),
# 2 without one

set -u -o pipefail

usage="usage: tb/run_bench.sh [--rtl FILE] [--build DIR] [--netlist FILE]"
root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$root/rtl/clock_divider.sv
build=${SIGNOFF_DIR:-$root/build}/logic
# The sign-off hands over the divider's netlist of kit cells, which runs the same testbench at gate level.
netlist=${SIGNOFF_NETLIST:-}

# options
while [ $# -gt 0 ]; do
    if [ $# -lt 2 ]; then
        echo "$usage" >&2
        exit 2
    fi
    case $1 in
        --rtl) rtl=$(realpath -e -- "$2") || exit 2 ;;
        --build) build=$(realpath -m -- "$2") ;;
        --netlist) netlist=$(realpath -e -- "$2") || exit 2 ;;
        *) echo "$usage" >&2; exit 2 ;;
    esac
    shift 2
done

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "run_bench: $tool not found" >&2
        exit 2
    fi
done

if [ ! -f "$rtl" ]; then
    echo "run_bench: no RTL at $rtl" >&2
    exit 2
fi

kit=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd
mkdir -p "$build" || exit 2

# One testbench run: compiles the given sources, runs them and prints the results with a prefix.
# Returns 2 when the run gives no verdict.
run_one() {
    local prefix=$1 image=$2 log=$3
    shift 3
    rm -f "$image" "$log"
    if ! iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -o "$image" "$@" "$root/tb/clock_divider_tb.sv" 2> "$log.compile"; then
        cat "$log.compile" >&2
        echo "run_bench: compilation failed" >&2
        return 2
    fi
    local status
    vvp -N "$image" > "$log" 2>&1
    status=$?
    if [ $status -ne 0 ]; then
        cat "$log" >&2
        echo "run_bench: vvp exited with $status" >&2
        return 2
    fi

    # Every line must be a result, a miss or the final $finish. Anything else, a repeated name or a
    # missing failures or checks line leaves the run without a verdict.
    declare -A value
    local finished=0 broken=0 line name
    while IFS= read -r line; do
        if [[ $line =~ ^([a-z_]+)\ =\ (-?[0-9]+(\.[0-9]+)?)$ ]]; then
            name=${BASH_REMATCH[1]}
            if [ -n "${value[$name]+set}" ]; then
                echo "run_bench: $name reported twice" >&2
                broken=1
            fi
            value[$name]=${BASH_REMATCH[2]}
            echo "$prefix$line"
        elif [[ $line == "miss at "* ]]; then
            echo "$line" >&2
        elif [[ $line =~ :\ \$finish\ called\ at\  ]]; then
            finished=1
        else
            echo "run_bench: unparsed line: $line" >&2
            broken=1
        fi
    done < "$log"

    if [ $finished -ne 1 ]; then
        echo "run_bench: the testbench did not end through \$finish" >&2
        broken=1
    fi
    for name in failures checks; do
        if ! [[ ${value[$name]:-} =~ ^[0-9]+$ ]]; then
            echo "run_bench: no $name count" >&2
            broken=1
        fi
    done
    if [ $broken -eq 0 ] && [ "${value[checks]}" -eq 0 ]; then
        echo "run_bench: no checks were made" >&2
        broken=1
    fi
    [ $broken -eq 0 ] || return 2
}

# RTL
run_one "" "$build/clock_divider_tb.vvp" "$build/clock_divider_tb.log" "$rtl" || exit 2

# gate level, from the netlist of kit cells
if [ -n "$netlist" ]; then
    [ -f "$kit/verilog/sky130_fd_sc_hd.v" ] || { echo "run_bench: no kit Verilog under $kit" >&2; exit 2; }
    python3 "$root/tb/gates_to_verilog.py" "$netlist" "$kit/spice/sky130_fd_sc_hd.spice" "$build/gates.v" || exit 2
    run_one "gate_" "$build/gates_tb.vvp" "$build/gates_tb.log" \
        "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v" "$build/gates.v" || exit 2
fi
exit 0
