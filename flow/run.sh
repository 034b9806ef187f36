#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    ORFS flow of chukar_cal and its two figures
# ------------------------------------------------------------------------------

set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=${1:-${CHUKAR_FLOW_DIR:-$ROOT/build/flow}}
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

# yosys-abc hangs where TERM is dumb and TMPDIR is long.
export TMPDIR=/tmp
export CHUKAR_ROOT=$ROOT

PLATFORM=sky130hd
DESIGN=chukar_cal
VARIANT=base
LIBS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A LIB=(
    [slow]=$LIBS/sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=$LIBS/sky130_fd_sc_hd__ff_n40C_1v95.lib
)

RESULTS=$OUT/results/$PLATFORM/$DESIGN/$VARIANT
REPORTS=$OUT/reports/$PLATFORM/$DESIGN/$VARIANT
LOGS=$OUT/logs/$PLATFORM/$DESIGN/$VARIANT

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Every run starts afresh, because make does not see a changed config.mk.
for area in logs objects reports results; do
    rm -rf "${OUT:?}/$area/$PLATFORM/$DESIGN/$VARIANT"
done
rm -f "$OUT"/slack_*.txt "$OUT"/slack_*.log

if ! make -C "$OUT" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$OUT" FLOW_VARIANT=$VARIANT NUM_CORES=2 \
        final > "$OUT/make.log" 2>&1; then
    tail -n 20 "$OUT/make.log" >&2
    fail "the flow failed, see $OUT/make.log"
fi

for file in 6_final.odb 6_final.spef; do
    [[ -s $RESULTS/$file ]] || fail "missing $RESULTS/$file"
done

# ------------------------------------------------------------------------------
# Slack, one corner a session
# ------------------------------------------------------------------------------

for corner in slow fast; do
    if ! CHUKAR_CORNER=$corner \
         CHUKAR_LIB=${LIB[$corner]} \
         CHUKAR_ODB=$RESULTS/6_final.odb \
         CHUKAR_SPEF=$RESULTS/6_final.spef \
         CHUKAR_SDC=$ROOT/flow/chukar_cal.sdc \
         CHUKAR_SLACK=$OUT/slack_$corner.txt \
         openroad -exit -no_init -threads 2 "$ROOT/flow/slack.tcl" \
             > "$OUT/slack_$corner.log" 2>&1; then
        fail "timing at the $corner corner failed, see $OUT/slack_$corner.log"
    fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 "$ROOT/flow/flow_figures.py" \
    --slack "$OUT/slack_slow.txt" "$OUT/slack_fast.txt" \
    --route-log "$LOGS/5_2_route.log" \
    --drc-report "$REPORTS/5_route_drc.rpt"
