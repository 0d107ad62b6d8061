#!/bin/bash
# SAR logic through the stock ORFS flow on ihp-sg13g2: routed, then timed alone at each library corner
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=${SIGNOFF_DIR:-${1:?give a work folder outside the sources}}
work=$(realpath -m "$work")

# The flow writes GDS and ODB files, which may land only in build/ or outside the repository
root=$(dirname "$flow")
case $work/ in
    "$root"/build/*) ;;
    "$root"/*) echo "the work folder $work lies among the sources" >&2; exit 1 ;;
esac
mkdir -p "$work"

# Yosys's abc can hang with no TERM and a long TMPDIR, as under CI
export TMPDIR=/tmp

# Two cores, so that two runs can share the machine
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; exit 1; }

results=$work/results/ihp-sg13g2/sar_logic/base
reports=$work/reports/ihp-sg13g2/sar_logic/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

# One corner loaded at a time, as sign-off times it
for corner in slow fast; do
    FLOW_RESULTS=$results FLOW_CORNER=$corner \
    SLOW_LIBRARY=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib \
    FAST_LIBRARY=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib \
        openroad -exit -no_init -no_splash "$flow/report.tcl" >"$work/corner_$corner.rpt" 2>&1 \
        || { tail -20 "$work/corner_$corner.rpt" >&2; exit 1; }
done

tclsh "$flow/figures.tcl" "$reports/5_route_drc.rpt" "$work/corner_slow.rpt" "$work/corner_fast.rpt"
