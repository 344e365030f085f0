#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh: pj_mod through ORFS, then one STA session per corner
# ------------------------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/pj_mod/base
threads=2

# A failed run must leave no figures or skews of an earlier one.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta"
rm -f "$work/steer_skew.txt" "$work/figures.txt" "$work/wall_time.txt"
mkdir -p "$work/sta"

platform=$FLOW_HOME/platforms/ihp-sg13g2

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
start=$(date +%s)

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$threads

# ------------------------------------------------------------------------------
# Corner sessions
# ------------------------------------------------------------------------------
# Each corner is loaded alone, so no clock latency of one corner is timed against another.
for corner in slow fast typ; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        typ)  liberty=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    esac
    STA_CORNER=$corner STA_LIBERTY=$liberty STA_RESULTS=$results \
        openroad -no_init -no_splash -threads $threads -exit "$root/flow/sta.tcl" \
        >"$work/sta/$corner.rpt" 2>&1 || { tail -20 "$work/sta/$corner.rpt"; exit 1; }
done

echo "wall_seconds $(( $(date +%s) - start ))" >"$work/wall_time.txt"
