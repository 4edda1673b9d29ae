#!/bin/bash
set -euo pipefail

rate=$1
vcd=$(realpath -m "$2")
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow/sar_ctrl"
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
results="$work/results/ihp-sg13g2/sar_ctrl/base"
image="$work/activity_$rate.vvp"
log="$work/activity_$rate.log"

# The cell models' specify blocks draw iverilog's "sorry" for ifnone; they still simulate.
iverilog -g2012 -o "$image" "$root/tb/logic_bench.sv" "$results/6_final.v" \
    "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v" > "$work/activity_${rate}_compile.log" 2>&1 \
    || { echo "activity: the routed netlist does not compile, see $work/activity_${rate}_compile.log" >&2; exit 1; }

rm -f "$vcd"
vvp -n "$image" +vcd="$vcd" +rate="$rate" > "$log" 2>&1 \
    || { echo "activity: the logic bench stopped, see $log" >&2; exit 1; }
if ! grep -q '^failures = 0$' "$log" || ! grep -q '^conversions = [1-9]' "$log"; then
    echo "activity: the routed netlist fails the logic bench at the $rate rate, see $log" >&2
    rm -f "$vcd"
    exit 1
fi
grep '^checks = \|^conversions = \|^failures = ' "$log" | sed "s/^/gate_level_${rate}_/"
