#!/usr/bin/env bash
set -euo pipefail
out="${SIGNOFF_DIR:?}"
here="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
: "${FLOW_HOME:?}"
export TMPDIR=/tmp
export NUM_CORES=1

# RUN FOLDER
work="$out/flow"
rm -rf "$work"
mkdir -p "$work/rtl"
cp "$here"/flow/{config.mk,constraint.sdc,tracks.tcl,fastroute.tcl,post_cts.tcl,timing.tcl,checks.tcl} "$work/"
cp "$here/rtl/calibration.sv" "$work/rtl/"
cd "$work"

# STOCK FLOW
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/config.mk" > flow.log 2>&1; then
    tail -n 30 flow.log
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: stock flow took $((SECONDS - start)) s"

results="$work/results/ihp-sg13g2/calibration/base"
reports="$work/reports/ihp-sg13g2/calibration/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$reports/5_route_drc.rpt"; do
    [[ -f "$file" ]] || { echo "flow: $file is missing" >&2; exit 1; }
done

# FINAL LAYOUT CHECKS
mkdir -p checks
FINAL_ODB="$results/6_final.odb" REPORTS="$work/checks" \
    openroad -exit -no_init checks.tcl > checks/checks.log 2>&1

# TIMING, ONE CORNER A SESSION
platform="$FLOW_HOME/platforms/ihp-sg13g2/lib"
declare -A liberty=(
    [slow]="$platform/sg13g2_stdcell_slow_1p08V_125C.lib"
    [fast]="$platform/sg13g2_stdcell_fast_1p32V_m40C.lib"
)
for corner in slow fast; do
    mkdir -p "timing/$corner"
    FINAL_ODB="$results/6_final.odb" FINAL_SPEF="$results/6_final.spef" LIBERTY="${liberty[$corner]}" \
        SDC_PATH="$work/constraint.sdc" REPORTS="$work/timing/$corner" \
        openroad -exit -no_init timing.tcl > "timing/$corner/timing.log" 2>&1
done

# FIGURES
# violations counts the router's DRC report after detailed routing, a DRC check of the final
# filled layout and the antenna nets of the final layout, so a fault met twice counts twice.
cd "$here"
python3 -m measure.flow \
    --drc "$reports/5_route_drc.rpt" --drc "$work/checks/final_drc.rpt" \
    --antenna "$work/checks/checks.log" \
    --slow "$work/timing/slow/slack.rpt" --fast "$work/timing/fast/slack.rpt"
