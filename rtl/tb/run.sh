#!/bin/bash
set -uo pipefail

out=build/logic
mkdir -p "$out"

fail() {
    echo "logic: $*" >&2
    exit 1
}

# Prints the bench's own lines, then the figure NAME once it is the only one.
run_bench() {
    local bench=$1 name=$2 log=$out/$1.log lines
    iverilog -g2012 -Wall -o "$out/$bench.vvp" -s "$bench" rtl/trim_search.sv "rtl/tb/$bench.sv" \
        || fail "$bench did not compile"
    vvp -n "$out/$bench.vvp" >"$log" 2>&1
    local status=$?
    grep -v -E "^$name = " "$log"
    [ $status -eq 0 ] || fail "$bench stopped with status $status"
    lines=$(grep -c -E "^$name = [0-9]+$" "$log")
    [ "$lines" -eq 1 ] || fail "$bench printed $lines lines '$name = N', expected one"
    figures+=("$(grep -E "^$name = [0-9]+$" "$log")")
}

figures=()
run_bench trim_search_tb failures
run_bench trim_search_reset_tb unknown_outputs
printf '%s\n' "${figures[@]}"
