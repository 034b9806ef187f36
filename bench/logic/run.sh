#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh    compile and run the logic benches, print their figures
# -----------------------------------------------------------------------------
set -u -o pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# Diagnostics go to stderr, so that stdout holds the two figures or nothing.
fail() {
    echo "run.sh: $1" >&2
    if [ -f "${2:-}" ]; then
        tail -n 20 "$2" >&2
    fi
    exit 1
}

# chukar_cal has no timescale and no delays, so it takes the benches' own.
flags=(-g2012 -Wall -Wno-timescale)

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

bench() {
    local top=$1
    shift
    iverilog "${flags[@]}" -s "$top" -o "$work/$top.vvp" "$@" \
        > "$work/$top.compile.log" 2>&1 \
        || fail "$top does not compile" "$work/$top.compile.log"
    vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 \
        || fail "$top stopped with an error" "$work/$top.log"
}

bench logic_tb "$root/model/chukar_model.sv" "$root/rtl/chukar_cal.sv" "$here/logic_tb.sv"
bench reset_tb "$root/rtl/chukar_cal.sv" "$here/reset_tb.sv"

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

failures=$(python3 "$here/summary.py" failures "$work/logic_tb.log" --tally "FAIL ") \
    || fail "logic_tb left no figure" "$work/logic_tb.log"
unknowns=$(python3 "$here/summary.py" unknowns "$work/reset_tb.log" --tally "UNKNOWN ") \
    || fail "reset_tb left no figure" "$work/reset_tb.log"

echo "$failures"
echo "$unknowns"
