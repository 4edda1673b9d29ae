#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing on a GDS, measured apart from the kit's deck."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

LU_B_UM = 20.0
LU_B_STEP_UM = 0.5


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float


METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}

WIDE_RULES = [
    WideRule("metal1_wide", METALS["metal1"], 0.3, 1.0, 0.22),
    *(WideRule(f"{name}_wide", layer, 0.39, 1.0, 0.24) for name, layer in METALS.items() if name != "metal1"),
    *(WideRule(f"{name}_very_wide", layer, 10.0, 10.0, 0.6) for name, layer in METALS.items()),
    WideRule("topmetal2_wide", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path):
    """The flattened top cell of a GDS, or RuleError."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {str(error).splitlines()[0]}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b(layout, top):
    """N+ active outside NWell, and the parts of it farther than LU_B_UM from every contacted p+ tie."""
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    # grown in small steps with cut corners, so that the reach stays close to a circle
    step = round(LU_B_STEP_UM / layout.dbu)
    for _ in range(round(LU_B_UM / LU_B_STEP_UM)):
        ties = ties.sized(step, step, 1)
    return nplus.count(), (nplus - ties).count()


def wide_spacing(layout, top, rule):
    """Wide shapes on the rule's layer, and the places where a wide shape faces metal closer than the rule's
    space over a run longer than the rule's."""
    dbu = layout.dbu
    metal = region(layout, top, rule.layer)
    half = round(rule.width_um / 2 / dbu) + 1
    wide = metal.sized(-half, -half, 2).sized(half, half, 2) & metal
    if wide.is_empty():
        return 0, 0
    run = round(rule.run_um / dbu)
    close = metal.space_check(round(rule.space_um / dbu), False, db.Region.Projection, None, run + 1, None)
    beside = wide.sized(1)
    faults = 0
    for pair in close.each():
        touching = (db.Edges([edge]).inside_part(beside).length() for edge in (pair.first, pair.second))
        if max(touching) > run:
            faults += 1
    return wide.count(), faults


def check(path):
    """Report lines and the number of violations of one GDS."""
    layout, top = load(path)
    lines, violations = [], 0
    nplus, far = lu_b(layout, top)
    if nplus == 0:
        lines.append(f"{path}: LU.b found no N+ active outside NWell, so it has nothing to measure")
    lines.append(f"lu_b_nplus_areas = {nplus}")
    lines.append(f"lu_b_violations = {far}")
    violations += far
    for rule in WIDE_RULES:
        wide, faults = wide_spacing(layout, top, rule)
        if wide == 0:
            lines.append(f"{path}: {rule.name} found no line wider than {rule.width_um:g} um, so it has nothing to measure")
        lines.append(f"{rule.name}_shapes = {wide}")
        lines.append(f"{rule.name}_violations = {faults}")
        violations += faults
    return lines, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            lines, violations = check(path)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"== {path}")
        print("\n".join(lines))
        failed |= violations > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
