#!/usr/bin/env python3
"""Converter power from power.dat, plus the logic share from the routed netlist's power report."""
import os
import sys

from convert_post import BenchError, charge, column, conversion_starts, read_table, value_at

SETTLING_CONVERSIONS = 1
REPORT = "build/flow/sar_ctrl/power_{range}.rpt"


def analog_power(table):
    """Average power from VDD, VREF and VCM from the start of the conversion after the settling one
    to the start of the last conversion found."""
    time = column(table, "time")
    starts, _ = conversion_starts(time, column(table, "v(sample)"))
    if len(starts) < SETTLING_CONVERSIONS + 2:
        raise BenchError(f"{len(starts)} conversions found")
    begin, end = starts[SETTLING_CONVERSIONS], starts[-1]
    total = 0.0
    for source, node in (("i(vvdd)", "v(vdd)"), ("i(vvref)", "v(vref_src)"), ("i(vvcm)", "v(vcm_src)")):
        drawn = [-value for value in column(table, source)]
        total += value_at(time, column(table, node), begin) * charge(time, drawn, begin, end) / (end - begin)
    return total


def logic_power(path):
    """Total power in watts from the 'Total' row of an OpenSTA report_power."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle]
    except OSError as error:
        raise BenchError(
            f"the logic share must come from the routed netlist's power report {path}, "
            f"which does not exist yet ({error.strerror})") from error
    totals = [row for row in rows if row and row[0] == "Total"]
    if len(totals) != 1 or len(totals[0]) < 5:
        raise BenchError(f"{path} has no single Total row")
    try:
        return float(totals[0][4])
    except ValueError as error:
        raise BenchError(f"{path}: {totals[0][4]!r} is not a number") from error


def fast_range(value):
    """True for the fast range, False for the low-power one. signoff gives SIGNOFF_FAST as written on
    its command line or as a float, so '1', '1.0', '0' and '0.0' are all accepted."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = None
    if number not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_FAST is {value!r}, not 0 or 1")
    return number == 1.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        fast = fast_range(os.environ.get("SIGNOFF_FAST"))
        analog = analog_power(read_table(os.path.join(folder, "power.dat")))
        print(f"analog_uw = {analog * 1e6:.3f}")
        logic = logic_power(REPORT.format(range="fast" if fast else "low"))
    except BenchError as error:
        print(f"power_post: {error}", file=sys.stderr)
        return 1
    print(f"logic_uw = {logic * 1e6:.3f}")
    print(f"total_uw = {(analog + logic) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
