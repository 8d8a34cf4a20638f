#!/usr/bin/env bash
# Runs the decoder RTL through the stock ORFS flow on sky130hd and prints its slack and violation figures.
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs
rm -rf "$work"
mkdir -p "$work"
flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# FLOW
"${flow[@]}" >"$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}
results=$work/results/sky130hd/mf_decoder/base
reports=$work/reports/sky130hd/mf_decoder/base
logs=$work/logs/sky130hd/mf_decoder/base

# SIGN-OFF TIMING
# One corner's Liberty at a time, as the flow's config lists it, on the routed database
# with its extracted parasitics.
timing=()
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -f "$liberty" ] || { echo "run.sh: no Liberty file for the $corner corner ($liberty)" >&2; exit 1; }
    FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_SDC=$root/flow/mf_decoder.sdc \
        FLOW_LIB=$liberty openroad -no_init -threads 2 -exit flow/timing.tcl >"$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log"
        echo "run.sh: timing at the $corner corner failed" >&2
        exit 1
    }
    timing+=(--timing "$corner=$work/timing_$corner.log")
done

python3 scripts/flow_figures.py "${timing[@]}" \
    --drc "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json"
