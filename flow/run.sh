#!/usr/bin/env bash
# Calibration logic flow
set -euo pipefail

root=$(pwd)
work=${FLOW_WORK:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/cal_sar/base
logs=$work/logs/ihp-sg13g2/cal_sar/base
export TMPDIR=/tmp

# Run the stock flow
echo "flow: stock OpenROAD flow in $work"
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/drc"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log"
    echo "flow: the stock flow failed"
    exit 1
}
for file in 6_final.odb 6_final.gds 6_final.sdc 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || { echo "flow: $file is missing"; exit 1; }
done

# Stop at the netlist for the gate-level bench
if [ "${1:-}" = "netlist" ]; then
    echo "flow: netlist in $results"
    exit 0
fi

# Count routing and antenna violations
route=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -1)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$route" ] && [ -n "$antenna" ] || { echo "flow: no violation count in the route log"; exit 1; }
echo "flow: $route routing and $antenna antenna violations"

# Check the layout with the kit's DRC
# Density is left out, because it is judged on the chip after metal fill. The
# script exits 1 on any violation, so its merged report decides.
echo "flow: kit DRC on 6_final.gds"
mkdir -p "$work/drc"
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$results/6_final.gds" --topcell=cal_sar --run_dir="$work/drc" \
    --mp=2 --no_density > "$work/drc/drc.log" 2>&1 || true
report=$work/drc/6_final_cal_sar_full.lyrdb
[ -s "$report" ] || { tail -20 "$work/drc/drc.log"; echo "flow: the kit DRC wrote no report"; exit 1; }
drc=$(grep -c '<item>' "$report" || true)
echo "flow: $drc kit DRC violations"

# Time each corner alone with a 5% derate
electrical=0
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: OpenSTA at $corner"
    STA_CORNER=$corner STA_RESULTS=$results STA_LIBERTY=$liberty \
        openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
        tail -20 "$work/sta_$corner.log"
        echo "flow: OpenSTA failed at $corner"
        exit 1
    }
    count=$(sed -n "s/^electrical violations at $corner: \([0-9]*\)$/\1/p" "$work/sta_$corner.log")
    [ -n "$count" ] || { echo "flow: no limit check at $corner"; exit 1; }
    electrical=$((electrical + count))
    grep -E "^(setup|hold)_slack_${corner}_ns = " "$work/sta_$corner.log"
done
echo "flow: $electrical slew, load and fanout violations"

echo "violations = $((route + antenna + drc + electrical))"

# Report the logic's leakage estimate
# The stock flow's report_power reads Liberty leakage at the kit's slow and fast
# library corners, so this is an estimate for the datasheet and no row judges it.
report=$work/reports/ihp-sg13g2/cal_sar/base/6_finish.rpt
for corner in slow fast; do
    leakage=$(awk -v corner="$corner" '$1 == "Corner:" { here = ($2 == corner) } here && $1 == "Total" { print $4; exit }' "$report")
    [ -n "$leakage" ] || { echo "flow: no leakage for $corner in $report"; exit 1; }
    awk -v corner="$corner" -v watts="$leakage" 'BEGIN { printf "leakage_%s_nw = %.2f\n", corner, watts * 1e9 }'
done
