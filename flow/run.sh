#!/usr/bin/env bash
# ============================================================================
# run.sh : tsia_logic through the stock OpenROAD flow, with figures
# ============================================================================
# Usage: flow/run.sh [WORK]
# WORK defaults to $SIGNOFF_DIR/flow under signoff, else build/flow. The flow
# runs there (WORK_HOME), never in the source folders. Prints violations and
# the worst slacks at slow and fast as "name = number"; exits non-zero if the
# flow fails or a figure can't be read.
# FLOW_CORES sets the flow's threads (default 2).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=$(realpath -m "${work:-$root/build/flow}")
cores=${FLOW_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# ---- Stock flow ------------------------------------------------------------
# Only the flow's own folders are cleared, so a stale result can't be read.
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        TSIA_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores" finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed; see $work/flow.log" >&2
    exit 1
fi
echo "run.sh: flow finished in $(( $(date +%s) - start )) s" >&2

# ---- Sign-off figures, one corner loaded at a time -------------------------
results=$work/results/ihp-sg13g2/tsia_logic/base
reports=$work/reports/ihp-sg13g2/tsia_logic/base
logs=$work/logs/ihp-sg13g2/tsia_logic/base
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow fast; do
    case $corner in
        slow) lib=$kit/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$kit/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    TSIA_CORNER=$corner TSIA_LIBERTY=$lib TSIA_SDC=$root/flow/constraint.sdc \
    TSIA_RESULTS=$results \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/final.tcl" \
        > "$reports/final_$corner.rpt" 2>&1 \
        || { tail -n 20 "$reports/final_$corner.rpt" >&2; exit 1; }
done
python3 "$root/flow/figures.py" "$reports/5_route_drc.rpt" "$logs/5_2_route.log" \
    "$reports/final_slow.rpt" "$reports/final_fast.rpt"
