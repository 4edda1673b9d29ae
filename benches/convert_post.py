#!/usr/bin/env python3
"""Codes, linearity, gain, offset, reference draw and run time of the convert bench, from its convert.dat and run.log."""
import math
import os
import re
import sys

BITS = 10
FULL_CODE = 1 << BITS
HALF_CODE = FULL_CODE // 2
CYCLES = 16
SAMPLE_CYCLES = 5
SETTLING_CONVERSIONS = 1
CU_WINDOW = (40e-9, 110e-9)
CU_SLOPE = 1.0 / 100e-9
DECISION_LEAD = 2e-9
ALPHA_LEAD = 3e-9
SAMPLE_LEAD = 1e-9
SETTLED_LEAD = 2e-9
RETURN_CYCLE = 15
CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise BenchError(f"{path} line {number}: {field!r} is not a number") from error
            if not math.isfinite(value):
                raise BenchError(f"{path} line {number}: {field!r} is not finite")
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time does not increase")
    return columns


def cpu_seconds(path):
    """CPU time of the analysis, from the rusage line that the deck writes into its log."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    found = CPU_LINE.findall(text)
    if not found:
        raise BenchError(f"{path} holds no analysis time")
    try:
        seconds = float(found[-1])
    except ValueError as error:
        raise BenchError(f"{path}: analysis time {found[-1]!r} is not a number") from error
    if not math.isfinite(seconds) or seconds <= 0:
        raise BenchError(f"{path}: analysis time {found[-1]!r} is not positive")
    return seconds


def extremes(time, values, start, stop):
    """Lowest and highest value over [start, stop], interpolated ends included."""
    inside = [value_at(time, values, start), value_at(time, values, stop)]
    inside += [v for t, v in zip(time, values) if start < t < stop]
    return min(inside), max(inside)


def column(table, name):
    if name not in table:
        raise BenchError(f"column {name} missing")
    return table[name]


def value_at(time, values, instant):
    """Linear interpolation; an instant outside the record is an error."""
    if instant < time[0] or instant > time[-1]:
        raise BenchError(f"t = {instant:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def falling_edges(time, values, threshold):
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before >= threshold > after:
            share = (before - threshold) / (before - after)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def charge(time, current, start, stop, positive_only=False):
    """Integral of current, or of max(current, 0), over [start, stop]; crossings are split exactly."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    points = [(start, value_at(time, current, start))]
    points += [(t, i) for t, i in zip(time, current) if start < t < stop]
    points.append((stop, value_at(time, current, stop)))
    total = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if not positive_only or (i0 >= 0 and i1 >= 0):
            total += 0.5 * (i0 + i1) * (t1 - t0)
        elif i0 > 0 or i1 > 0:
            high = max(i0, i1)
            total += 0.5 * high * (t1 - t0) * high / (abs(i0) + abs(i1))
    return total


def conversion_starts(time, sample):
    """Start of cycle 0 of each conversion, from the falls of SAMPLE, and the clock period."""
    logic_high = max(sample)
    if logic_high < 0.5:
        raise BenchError("SAMPLE never rises")
    falls = falling_edges(time, sample, 0.5 * logic_high)
    if len(falls) < 2:
        raise BenchError(f"{len(falls)} conversions found")
    period = (falls[-1] - falls[0]) / (CYCLES * (len(falls) - 1))
    for earlier, later in zip(falls, falls[1:]):
        if abs(later - earlier - CYCLES * period) > 0.02 * period:
            raise BenchError("conversions are not 16 cycles apart")
    return [fall - SAMPLE_CYCLES * period for fall in falls], period


def fit_line(inputs, codes):
    """Least-squares code = slope * input + intercept, and the largest residual by magnitude."""
    count = len(inputs)
    if count < 3 or count != len(codes):
        raise BenchError("a line fit needs at least three input and code pairs")
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    if max(inputs) - min(inputs) < 1e-9:
        raise BenchError("the inputs are all equal")
    sxx = sum((x - mean_x) ** 2 for x in inputs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / sxx
    intercept = mean_y - slope * mean_x
    residuals = [y - (slope * x + intercept) for x, y in zip(inputs, codes)]
    worst = max(residuals, key=abs)
    return slope, intercept, worst


def word(bits):
    return sum(bit << (len(bits) - 1 - index) for index, bit in enumerate(bits))


def analyse(table):
    time = column(table, "time")
    sample = column(table, "v(sample)")
    decision = column(table, "v(decp_buf)")
    vref = column(table, "v(vref_src)")
    vcm = column(table, "v(vcm_src)")
    threshold = 0.5 * max(sample)
    starts, period = conversion_starts(time, sample)
    if len(starts) < SETTLING_CONVERSIONS + 3:
        raise BenchError(f"{len(starts)} conversions found")

    # unit capacitor from its ramp
    cu_current = [-value for value in column(table, "i(vcu)")]
    points = [i for t, i in zip(time, cu_current) if CU_WINDOW[0] <= t <= CU_WINDOW[1]]
    if len(points) < 3:
        raise BenchError("no unit-capacitor ramp in the record")
    cu = sum(points) / len(points) / CU_SLOPE
    if cu <= 0:
        raise BenchError(f"unit capacitance {cu:.3g} F is not positive")

    vref_current = [-value for value in column(table, "i(vvref)")]
    vcm_current = [-value for value in column(table, "i(vvcm)")]
    dout = [column(table, f"v(dout{bit})") for bit in reversed(range(BITS))]
    topp = column(table, "v(xcore.topp)")
    topn = column(table, "v(xcore.topn)")

    results = []
    for index, start in enumerate(starts):
        stop = start + CYCLES * period
        read = stop + 0.5 * period
        if read > time[-1]:
            break
        fall = start + SAMPLE_CYCLES * period
        level = value_at(time, vref, fall)
        inp = value_at(time, column(table, "v(inp_src)"), fall)
        inn = value_at(time, column(table, "v(inn_src)"), fall)
        code = word([int(value_at(time, bit, read) > threshold) for bit in dout])
        decisions = word([
            int(value_at(time, decision, start + (SAMPLE_CYCLES + 1 + step) * period - DECISION_LEAD) > threshold)
            for step in range(BITS)
        ])

        # alpha from the first move, the higher side's L half from VREF to VSS
        before = start + (SAMPLE_CYCLES + 0.5) * period - ALPHA_LEAD
        after = start + (SAMPLE_CYCLES + 1.5) * period - ALPHA_LEAD
        step = (value_at(time, topp, after) - value_at(time, topn, after)) - (
            value_at(time, topp, before) - value_at(time, topn, before))
        alpha = 2 * abs(step) / level

        # vref energy by cycle group, positive current only
        scale = level / (cu * level**2)
        back = start + RETURN_CYCLE * period
        groups = {
            "sample": charge(time, vref_current, start, fall, positive_only=True) * scale,
            "bits": charge(time, vref_current, fall, back, positive_only=True) * scale,
            "return": charge(time, vref_current, back, stop, positive_only=True) * scale,
        }

        # floating top plates over the hold phase, every point and 2 ns ahead of each clock edge,
        # and the sampled error against the input
        low_p, high_p = extremes(time, topp, fall, stop)
        low_n, high_n = extremes(time, topn, fall, stop)
        ends = [start + half * period / 2 - SETTLED_LEAD for half in range(2 * SAMPLE_CYCLES + 1, 2 * CYCLES + 1)]
        settled = [value_at(time, plate, end) for end in ends for plate in (topp, topn)]
        # read 1 ns ahead of the fall of SAMPLE, so that the switch's charge injection is left out
        held = value_at(time, topp, fall - SAMPLE_LEAD) - value_at(time, topn, fall - SAMPLE_LEAD)

        results.append({
            "input": (inp - inn) / level,
            "code": code,
            "decisions": decisions,
            "alpha": alpha,
            "vref_energy": charge(time, vref_current, start, stop, positive_only=True) * scale,
            "vref_groups": groups,
            "vcm_energy": charge(time, vcm_current, start, stop, positive_only=True) * value_at(time, vcm, fall)
            / (cu * level**2),
            "top_low": min(low_p, low_n),
            "top_high": max(high_p, high_n),
            "top_settled_low": min(settled),
            "top_settled_high": max(settled),
            "sample_error_lsb": (held - (value_at(time, column(table, "v(inp_src)"), fall - SAMPLE_LEAD)
                                         - value_at(time, column(table, "v(inn_src)"), fall - SAMPLE_LEAD)))
            / (2 * level / FULL_CODE),
        })

    measured = results[SETTLING_CONVERSIONS:]
    if len(measured) < 3:
        raise BenchError(f"{len(measured)} conversions measured")
    slope, intercept, worst = fit_line([r["input"] for r in measured], [r["code"] for r in measured])
    alpha = sum(r["alpha"] for r in measured) / len(measured)
    return {
        "cu": cu,
        "period": period,
        "conversions": measured,
        "slope": slope,
        "intercept": intercept,
        "worst_residual": worst,
        "alpha": alpha,
        "gain_error_pct": 100 * (slope * alpha / HALF_CODE - 1),
        "offset_lsb": intercept - (HALF_CODE - 0.5),
        "dout_errors": sum(r["code"] != r["decisions"] for r in measured),
    }


def report(summary):
    lines = []
    for number, result in enumerate(summary["conversions"], start=1):
        lines.append(f"input_{number} = {result['input']:.5f}")
        lines.append(f"code_{number} = {result['code']}")
        lines.append(f"vref_energy_{number} = {result['vref_energy']:.3f}")
        for group, energy in result["vref_groups"].items():
            lines.append(f"vref_{group}_{number} = {energy:.3f}")
        lines.append(f"vcm_energy_{number} = {result['vcm_energy']:.3f}")
        lines.append(f"top_low_{number} = {result['top_low']:.4f}")
        lines.append(f"top_high_{number} = {result['top_high']:.4f}")
        lines.append(f"sample_error_lsb_{number} = {result['sample_error_lsb']:.4f}")
    conversions = summary["conversions"]
    energies = [r["vref_energy"] for r in conversions]
    lines += [
        f"cu_ff = {summary['cu'] * 1e15:.4f}",
        f"alpha = {summary['alpha']:.4f}",
        f"gain_codes = {summary['slope']:.2f}",
        f"gain_error_pct = {summary['gain_error_pct']:.3f}",
        f"offset_lsb = {summary['offset_lsb']:.3f}",
        f"dout_errors = {summary['dout_errors']}",
        f"vref_energy_mean = {sum(energies) / len(energies):.3f}",
        f"error_lsb = {abs(summary['worst_residual']):.3f}",
        f"top_low = {min(r['top_low'] for r in conversions):.4f}",
        f"top_high = {max(r['top_high'] for r in conversions):.4f}",
        f"top_settled_low = {min(r['top_settled_low'] for r in conversions):.4f}",
        f"top_settled_high = {max(r['top_settled_high'] for r in conversions):.4f}",
        f"sample_error_lsb = {max(abs(r['sample_error_lsb']) for r in conversions):.4f}",
    ]
    if "cpu_s" in summary:
        lines.append(f"cpu_s = {summary['cpu_s']:.1f}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        summary = analyse(read_table(os.path.join(folder, "convert.dat")))
        summary["cpu_s"] = cpu_seconds(os.path.join(folder, "run.log"))
    except BenchError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(summary)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
