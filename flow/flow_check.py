#!/usr/bin/env python3
"""Worst setup and hold slack of the routed sar_ctrl over the slow and fast corners, and its routing and
antenna violations."""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
WORK = os.path.join(ROOT, "build", "flow", "sar_ctrl")
RESULTS = os.path.join(WORK, "results", "ihp-sg13g2", "sar_ctrl", "base")
REPORTS = os.path.join(WORK, "reports", "ihp-sg13g2", "sar_ctrl", "base")
LOGS = os.path.join(WORK, "logs", "ihp-sg13g2", "sar_ctrl", "base")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")


class CheckError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise CheckError(f"{what} {path} cannot be read ({error.strerror})") from error


def read_figures(path, names, what):
    """The named 'name = number' lines of a report, each exactly once."""
    text = read_text(path, what)
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise CheckError(f"{path} gives {name} twice")
            try:
                found[name] = float(value)
            except ValueError as error:
                raise CheckError(f"{path}: {name} is {value!r}, not a number") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{path} has no {', '.join(missing)}")
    return found


def read_timing(path):
    """(setup, hold) worst slack in ns from one corner's timing report."""
    figures = read_figures(path, ("setup_slack_ns", "hold_slack_ns"), "timing report")
    return figures["setup_slack_ns"], figures["hold_slack_ns"]


def read_routing(report_path, log_path):
    """Violations listed by the detailed router, which must agree with the last count in its log."""
    report = read_text(report_path, "the detailed router's report")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed == 0 and report.strip():
        raise CheckError(f"{report_path} is not a detailed router report")
    counts = ROUTER_COUNT.findall(read_text(log_path, "the detailed router's log"))
    if not counts:
        raise CheckError(f"{log_path} gives no violation count")
    if int(counts[-1]) != listed:
        raise CheckError(f"{report_path} lists {listed} violations and {log_path} counts {counts[-1]}")
    return listed


def read_antennas(path):
    """Nets that break an antenna rule, from the check_antennas report."""
    count = read_figures(path, ("antenna_nets",), "antenna report")["antenna_nets"]
    if count < 0 or count != int(count):
        raise CheckError(f"{path}: {count} is not a net count")
    return int(count)


def worst(timings):
    """Worst setup and hold slack over corners given as {corner: (setup, hold)}."""
    if not timings:
        raise CheckError("no corner was timed")
    return min(setup for setup, _ in timings.values()), min(hold for _, hold in timings.values())


def run_openroad(script, log_path, **variables):
    environment = dict(os.environ, RESULTS=RESULTS, **variables)
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", script],
                                env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CheckError(f"openroad {os.path.basename(script)} failed, see {log_path}")


def main():
    platform = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "lib")
    try:
        if not os.path.exists(os.path.join(RESULTS, "6_final.odb")):
            raise CheckError(f"{RESULTS}/6_final.odb does not exist; run make flow")
        timings = {}
        for corner, liberty in LIBERTY.items():
            report = os.path.join(WORK, f"timing_{corner}.rpt")
            if os.path.exists(report):
                os.remove(report)
            run_openroad(os.path.join(ROOT, "flow", "timing.tcl"), os.path.join(WORK, f"timing_{corner}.log"),
                         CORNER=corner, LIBERTY=os.path.join(platform, liberty), REPORT=report)
            timings[corner] = read_timing(report)
        antennas_report = os.path.join(WORK, "antennas.rpt")
        if os.path.exists(antennas_report):
            os.remove(antennas_report)
        run_openroad(os.path.join(ROOT, "flow", "antennas.tcl"), os.path.join(WORK, "antennas.log"),
                     REPORT=antennas_report)
        routing = read_routing(os.path.join(REPORTS, "5_route_drc.rpt"), os.path.join(LOGS, "5_2_route.log"))
        antennas = read_antennas(antennas_report)
        setup, hold = worst(timings)
    except CheckError as error:
        print(f"flow_check: {error}", file=sys.stderr)
        return 1
    for corner, (corner_setup, corner_hold) in timings.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"routing_violations = {routing}")
    print(f"antenna_nets = {antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routing + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
