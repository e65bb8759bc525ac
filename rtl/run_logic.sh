#!/usr/bin/env bash
# Calibration logic bench
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/flow/results/ihp-sg13g2/cal_sar/base

# Check that a run reached its figures
finished() {
    grep -q '^failures = ' "$1" && grep -q '^unknown_outputs = ' "$1" || {
        echo "logic: $1 ended without its figures"
        exit 1
    }
}

# Drop the conditions Icarus cannot read
# Icarus rejects ifnone on edge paths and COND in SDF, so each arc keeps its
# unconditional delay.
sed -e 's/^\s*ifnone\s*$//' "$cells/sg13g2_stdcell.v" > "$work/cells.v"

# Write the clock gate's delays at one library
# The kit's cell models carry zero delays in their specify blocks, so the gate's
# three cells take theirs from OpenSTA at the library's corner.
gate_delays() {
    STA_LIBERTY=$platform/lib/$1 GATE_NETLIST=$root/rtl/clock_gate.v SDF_OUT=$work/gate_$2.sdf \
        sta -no_init -exit "$root/flow/gate_sdf.tcl" > "$work/gate_sdf_$2.log" 2>&1 || {
        tail -20 "$work/gate_sdf_$2.log"
        echo "logic: no clock gate delays written at $2"
        exit 1
    }
    grep -q 'INSTANCE gate)' "$work/gate_$2.sdf" || { echo "logic: clock gate delays incomplete at $2"; exit 1; }
}

# Refuse a run whose delays were not all read
# The header's voltage and temperature have no typical value, which is harmless.
annotated() {
    if grep 'SDF ERROR' "$1" | grep -qv 'Chosen value not defined'; then
        echo "logic: delays not annotated in $1"
        exit 1
    fi
}

# Compile and run the bench on one design with the gate's delays at one library
# Arguments: run name, gate delay tag, design source, then extra compiler options.
simulate() {
    local name=$1 gate=$2 design=$3
    shift 3
    iverilog -g2012 -gspecify -ginterconnect -DGATE_SDF="\"$work/gate_$gate.sdf\"" "$@" -o "$work/$name.vvp" \
        "$work/cells.v" "$cells/sg13g2_udp.v" "$root/rtl/clock_gate.v" "$design" "$root/rtl/cal_sar_tb.sv" \
        > "$work/compile_$name.log" 2>&1 || {
        grep -v 'Timing checks are not supported' "$work/compile_$name.log"
        echo "logic: $name bench did not compile"
        exit 1
    }
    vvp -n "$work/$name.vvp" | grep -v '^SDF WARNING: .*TIMINGCHECK not supported' | tee "$work/$name.log"
    finished "$work/$name.log"
    annotated "$work/$name.log"
}

# Run the RTL bench with the gate at typical delays
echo "logic: RTL bench, clock gate at typical cell delays"
gate_delays sg13g2_stdcell_typ_1p20V_25C.lib typ
simulate rtl typ "$root/rtl/cal_sar.sv"

# Build the netlist with the stock flow
echo "logic: stock flow for the gate-level netlist"
FLOW_WORK=$work/flow bash "$root/flow/run.sh" netlist

# Run the gate-level bench at each corner
for corner in slow fast; do
    case $corner in
        slow) library=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) library=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    liberty=$platform/lib/$library
    echo "logic: gate-level bench with $corner cell delays"
    gate_delays $library $corner
    STA_LIBERTY=$liberty STA_RESULTS=$results SDF_OUT=$work/$corner.raw.sdf \
        openroad -no_init -exit "$root/flow/sdf.tcl" > "$work/sdf_$corner.log" 2>&1 || {
        tail -20 "$work/sdf_$corner.log"
        echo "logic: no delays written at $corner"
        exit 1
    }
    sed '/(COND/{N;d}' "$work/$corner.raw.sdf" > "$work/$corner.sdf"
    simulate gate_$corner $corner "$results/6_final.v" -DSDF_FILE="\"$work/$corner.sdf\""
done
