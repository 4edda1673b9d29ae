#!/bin/bash
set -euo pipefail

# Proves rtl/sar_ctrl.sv equal on every output to its ungated form at REFERENCE, the last commit
# before the clock gates. Both run from reset with free inputs, CLK included.
root=$(cd "$(dirname "$0")/.." && pwd)
reference=${REFERENCE:-64716a3}
work="$root/build/formal"
task=${1:-prove}

rm -rf "$work"
mkdir -p "$work"
git -C "$root" show "$reference:rtl/sar_ctrl.sv" \
    | sed 's/^module sar_ctrl (/module sar_ctrl_reference (/' > "$work/reference.sv"
grep -q '^module sar_ctrl_reference (' "$work/reference.sv" \
    || { echo "equiv: no sar_ctrl module at $reference" >&2; exit 1; }
cp "$root/rtl/sar_ctrl.sv" "$root/formal/miter.sv" "$root/formal/equiv.sby" "$work/"

cd "$work"
sby -f equiv.sby "$task" > "equiv_$task.log" 2>&1 || { tail -n 20 "equiv_$task.log"; exit 1; }
grep -q 'DONE (PASS' "equiv_$task.log" || { tail -n 20 "equiv_$task.log"; exit 1; }
echo "equivalence_$task = pass"
