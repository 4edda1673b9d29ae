#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# the ungated RTL, last committed before the clock gates
reference=${REFERENCE:-64716a3}
work="$root/build/formal"

rm -rf "$work"
mkdir -p "$work"
git -C "$root" show "$reference:rtl/sar_ctrl.sv" \
    | sed 's/^module sar_ctrl (/module sar_ctrl_reference (/' > "$work/reference.sv"
grep -q '^module sar_ctrl_reference (' "$work/reference.sv" \
    || { echo "equiv: no sar_ctrl module at $reference" >&2; exit 1; }
cp "$root/rtl/sar_ctrl.sv" "$root/formal/miter.sv" "$root/formal/equiv.sby" "$work/"

cd "$work"
sby -f equiv.sby > equiv.log 2>&1 || { tail -n 20 equiv.log; exit 1; }
grep -q 'DONE (PASS' equiv.log || { tail -n 20 equiv.log; exit 1; }
echo "equivalence = pass"
