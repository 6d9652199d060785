#!/usr/bin/env bash
# nt_search through the stock OpenROAD flow on ihp-sg13g2, then violations and slacks as figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

for tool in openroad yosys make python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1
fi
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
test -s "$root/rtl/nt_search.sv" || { echo "flow: rtl/nt_search.sv is missing" >&2; exit 1; }

# work folder, emptied first
work="${SIGNOFF_DIR:-$root/build}/flow"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs on a long TMPDIR
export TMPDIR=/tmp
cores=${NUM_CORES:-2}
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" finish > make.log 2>&1; then
    tail -n 40 make.log >&2
    echo "flow: the ORFS flow failed, see $work/make.log" >&2
    exit 1
fi

results="$work/results/ihp-sg13g2/nt_search/base"

# routing DRC and antennas of the final layout
CHECK_ODB="$results/6_final.odb" CHECK_REPORT="$work/final_drc.rpt" \
    openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/route_checks.tcl" > route_checks.log 2>&1 || {
        tail -n 20 route_checks.log >&2
        echo "flow: the routing checks failed" >&2; exit 1; }

# each Liberty corner in a session of its own
lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
for corner in slow fast; do
    case $corner in
        slow) liberty="$lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    STA_CORNER=$corner STA_LIB="$liberty" STA_ODB="$results/6_final.odb" STA_SPEF="$results/6_final.spef" \
        STA_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 || {
            tail -n 20 "sta_$corner.log" >&2
            echo "flow: timing at the $corner corner failed" >&2; exit 1; }
done

python3 "$root/scripts/flow_figures.py" "$work"
