#!/usr/bin/env python3
"""Compiles and runs the logic bench and the reset test of sar_ctrl in Icarus, and prints their figures."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sar_ctrl.sv")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^\d+$")


class RunError(Exception):
    pass


# name, source, figures that must be present and count something, figure printed last
TESTS = [
    ("logic_bench", "tb/logic_bench.sv", ("checks", "conversions"), "failures"),
    ("logic_reset", "tb/logic_reset.sv", ("samples",), "unknown_outputs"),
]


def figures(text, counted, last):
    """The figures of one simulator log, in order, as {name: int}.

    The log must end its figures with `last`, hold every name in `counted` with a value above
    zero, and give every figure a whole, non-negative value.
    """
    found = {}
    order = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise RunError(f"figure {name} is not a count: {value!r}")
        if name in found:
            raise RunError(f"figure {name} printed twice")
        found[name] = int(value)
        order.append(name)
    if not order:
        raise RunError("no summary line")
    if order[-1] != last:
        raise RunError(f"the last figure is {order[-1]}, not {last}")
    for name in counted:
        if name not in found:
            raise RunError(f"figure {name} is missing")
        if found[name] <= 0:
            raise RunError(f"figure {name} counts nothing")
    return found


def run(command, log_path):
    """Runs one tool, keeps its output in log_path, and returns it; a non-zero exit is an error."""
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise RunError(f"{command[0]} exited with {result.returncode} (log {log_path})\n{tail}")
    return result.stdout


def simulate(name, source, folder, plusargs=()):
    image = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", "-o", image, os.path.join(ROOT, source), RTL],
        os.path.join(folder, f"{name}_compile.log"))
    return run(["vvp", "-n", image, *plusargs], os.path.join(folder, f"{name}.log"))


def messages(text):
    return [line for line in text.splitlines() if line.startswith(("fail at", "unknown output"))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--activity", nargs=2, metavar=("RATE", "VCD"),
                        help="dump sar_ctrl's activity over a sine of codes at RATE (fast or low) into VCD")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)

    if args.activity:
        rate, vcd = args.activity
        if rate not in ("fast", "low"):
            parser.error("RATE must be fast or low")
        vcd = os.path.abspath(vcd)
        os.makedirs(os.path.dirname(vcd), exist_ok=True)
        name, source, counted, last = TESTS[0]
        try:
            text = simulate(f"activity_{rate}", source, folder, [f"+vcd={vcd}", f"+rate={rate}"])
            found = figures(text, counted, last)
            if not os.path.isfile(vcd):
                raise RunError(f"{vcd} was not written")
        except RunError as error:
            print(f"activity run at the {rate} rate: {error}", file=sys.stderr)
            return 1
        for line in messages(text):
            print(f"{name}: {line}")
        if found[last]:
            print(f"activity run at the {rate} rate: {found[last]} failed checks", file=sys.stderr)
            return 1
        return 0

    status = 0
    for name, source, counted, last in TESTS:
        try:
            text = simulate(name, source, folder)
            found = figures(text, counted, last)
        except RunError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
            continue
        for line in messages(text):
            print(f"{name}: {line}")
        for figure, value in found.items():
            print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
