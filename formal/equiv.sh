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

# both forms from a start in reset, as the co-simulation begins
iverilog -g2012 -o start_in_reset.vvp "$root/formal/start_in_reset.sv" sar_ctrl.sv reference.sv \
    > start_in_reset.log 2>&1 || { cat start_in_reset.log; exit 1; }
vvp -n start_in_reset.vvp >> start_in_reset.log 2>&1 || { tail -n 20 start_in_reset.log; exit 1; }
grep '^looks = \|^mismatches = \|^unknown_outputs = ' start_in_reset.log
grep -q '^looks = [1-9]' start_in_reset.log && grep -q '^mismatches = 0$' start_in_reset.log \
    && grep -q '^unknown_outputs = 0$' start_in_reset.log \
    || { echo "equiv: the gated RTL differs from the reference after a start in reset" >&2; exit 1; }
