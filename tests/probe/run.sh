#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh    build and run the bisection and staircase testbench
# -----------------------------------------------------------------------------
set -eu -o pipefail

build=$1
here=$(cd "$(dirname "$0")" && pwd)
bench=$here/../../bench/probe
mkdir -p "$build"

iverilog -g2012 -Wall -s probe_tb -o "$build/probe_tb.vvp" \
    "$bench/bisection.sv" "$bench/probe.sv" "$bench/staircase.sv" "$here/probe_tb.sv"

# A crash before the summary line must fail as well.
vvp -n "$build/probe_tb.vvp" | tee "$build/probe_tb.log"
tail -n 1 "$build/probe_tb.log" | grep -Eq '^[0-9]+ passed, 0 failed$'
