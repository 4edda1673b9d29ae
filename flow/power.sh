#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow/sar_ctrl"
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export RESULTS="$work/results/ihp-sg13g2/sar_ctrl/base"
export LIBERTY="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
export SCOPE="$3"

# 16 MHz in the fast range, 1.6 MHz in the low-power range
for range in fast:62.5:"$1" low:625:"$2"; do
    IFS=: read -r name period vcd <<< "$range"
    report="$work/power_$name.rpt"
    rm -f "$report"
    PERIOD=$period VCD=$(realpath -m "$vcd") REPORT="$report" \
        sta -no_init -exit "$root/flow/power.tcl" > "$work/power_$name.log" 2>&1 \
        || { echo "power: sta failed, see $work/power_$name.log" >&2; exit 1; }
    grep -q '^Total ' "$report" || { echo "power: $report has no Total row" >&2; exit 1; }
    grep '^Total ' "$report" | awk -v name="$name" '{ printf "logic_%s_uw = %.3f\n", name, $5 * 1e6 }'
done
