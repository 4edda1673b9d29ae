#!/usr/bin/env python3
"""Draws cdac_array, both sides' cap_cmim units in one common-centroid array, as GDS."""

import argparse
import os
import sys

import gdstk

# layers (GDS layer, datatype) and their label purposes
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
SUBSTRATE = (40, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
MIM = (36, 0)
VMIM = (129, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT = {METAL3: (30, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# unit, as the kit's cap_cmim PCell draws it for w = l = 2 um
MIM_HALF = 1.0
PLATE_HALF = 1.6
VMIM_HALF = 0.21
PAD_HALF = 0.82

# unit pitch: the plates sit at the space beside a wide Metal5 line, so that the strips see
# bottom plates and not the substrate or VSS through the slits between them
PITCH_X = 3.44
PITCH_Y = 3.44

# the P and N strips face each other across the two boundary gaps, and the ring
# pads face the outer strips, so both gaps are widened to cut the top-plate coupling
BOUNDARY_GAP = 6.0
CENTRE_GAP = 4.0
RING_GAP = 4.0

# the top-plate bars run between the last unit row and the ring row; the ring
# row stands 10 um off, because at the unit pitch the bars couple to its pads
BAR_OFFSET = 2.5
BAR_WIDTH = 1.64
RING_ROW_OFFSET = 10.0

# bottom-plate tracks (Metal2 and Metal3) under each row of plates, trunks (Metal3) at the sides
TRACK_PITCH = 0.42
TRACK_WIDTH = 0.2
TRACKS = 8
VIA = 0.19
TRUNK_PITCH = 0.84
FRAME_WIDTH = 1.4
PAD_LENGTH = 0.76
STEP_OFFSET = 0.5
GRID = 0.01
JOIN_PITCH = 0.84

COLUMNS = 16
ROWS = 17
CENTRE_COLUMN = (COLUMNS - 1) / 2

# group order within a half, as in the schematic: bottom net index = 8 * half + position
WEIGHTS = [32, 16, 8, 4, 2, 1, "a", "b"]

SIDE_COLUMNS = {
    "p": [0, 1, 2, 3, 12, 13, 14, 15],
    "n": [4, 5, 6, 7, 8, 9, 10, 11],
}

# P strips meet their bar above the array, N strips below it; the other end of a
# column is free, and the series pairs' lower units sit there, beside a gap
EXIT_ROW = {"p": ROWS - 1, "n": 0}
FREE_ROW = {"p": 0, "n": ROWS - 1}

# lower units of the series pairs (column, direction of the pad's tab) and their groups
LOWER_UNITS = {
    "p": [(0, -1, 6), (15, 1, 14), (3, 1, 7), (12, -1, 15)],
    "n": [(4, -1, 6), (11, 1, 14), (7, 1, 7), (8, -1, 15)],
}

# slots left empty, one point-symmetric pair a side, at the column ends
HOLES = {"p": 1, "n": 5}


def column_x(column):
    x = column * PITCH_X
    if column >= 4:
        x += BOUNDARY_GAP
    if column >= 8:
        x += CENTRE_GAP
    if column >= 12:
        x += BOUNDARY_GAP
    if column < 0:
        x -= RING_GAP
    if column >= COLUMNS:
        x += RING_GAP
    return x


def row_y(row):
    if row < 0:
        return -RING_ROW_OFFSET
    if row >= ROWS:
        return (ROWS - 1) * PITCH_Y + RING_ROW_OFFSET
    return row * PITCH_Y


def mirror(slot):
    column, row = slot
    return (COLUMNS - 1 - column, ROWS - 1 - row)


def bottom_net(side, index):
    return f"B{side.upper()}{index}"


def top_net(side):
    return f"TOP{side.upper()}"


def placement():
    """Returns {slot: (kind, side, index)} for every unit slot of the array."""
    slots = {}
    for side, columns in SIDE_COLUMNS.items():
        taken = {}
        inward = 1 if FREE_ROW[side] == 0 else -1

        # series pairs: both units at the free end of a column, so that the middle
        # node stays on Metal5 beside them and never reaches the tracks
        orphans = []
        for column, _, index in LOWER_UNITS[side]:
            lower = (column, FREE_ROW[side])
            upper = (column, FREE_ROW[side] + inward)
            taken[lower] = ("lower", side, index)
            taken[upper] = ("upper", side, index)
            orphans += [mirror(lower), mirror(upper)]

        hole = (HOLES[side], FREE_ROW[side])
        taken[hole] = ("hole", side, None)
        taken[mirror(hole)] = ("hole", side, None)

        # the two single units, nearest the centre
        inner = min((c for c in columns if c < CENTRE_COLUMN), key=lambda c: abs(c - CENTRE_COLUMN))
        taken[(inner, 8)] = ("unit", side, 5)
        taken[mirror((inner, 8))] = ("unit", side, 13)

        # the mirror images of the pair slots are paired across the vertical axis
        # and go to the two groups of 32
        orphan_pairs = sorted({tuple(sorted((slot, (COLUMNS - 1 - slot[0], slot[1])))) for slot in orphans})
        for number, pair in enumerate(orphan_pairs):
            for slot in pair:
                taken[slot] = ("unit", side, 0 if number % 2 == 0 else 8)
        orphan_count = {0: 0, 8: 0}
        for number in range(len(orphan_pairs)):
            orphan_count[0 if number % 2 == 0 else 8] += 2

        # the binary groups, two halves alternating, over point-symmetric slot pairs
        pairs = []
        for row in list(range(1, 8)) + [8, 0]:
            for column in columns:
                slot = (column, row)
                if slot in taken or mirror(slot) in taken:
                    continue
                if row == 8 and column > CENTRE_COLUMN:
                    continue
                pairs.append(slot)
        for position in range(5):
            for index in (position, 8 + position):
                count = (WEIGHTS[position] - orphan_count.get(index, 0)) // 2
                for _ in range(count):
                    slot = pairs.pop(0)
                    taken[slot] = ("unit", side, index)
                    taken[mirror(slot)] = ("unit", side, index)
        assert not pairs, f"{side}: {len(pairs)} slot pairs left over"
        fixed = spread(taken, side)
        balance(taken, side, fixed)
        slots.update(taken)
    return slots


def spread(taken, side):
    """Gives the plates beside the floating middle nodes to as many different groups."""
    uppers = [slot for slot, (kind, s, _) in taken.items() if kind == "upper"]
    beside = []
    for column, row in uppers:
        for slot in ((column - 1, row), (column + 1, row), (column, row + 1), (column, row - 1)):
            if taken.get(slot, ("",))[0] == "unit" and slot not in beside and mirror(slot) not in beside:
                beside.append(slot)
    targets = [0, 8, 1, 9, 2, 10, 3, 11, 4, 12]
    assert len(beside) <= len(targets), f"{side}: {len(beside)} plates beside the pairs {beside}"
    fixed = set()
    for slot, index in zip(sorted(beside), targets):
        current = taken[slot][2]
        if current != index:
            donor = next(other for other, (kind, s, i) in sorted(taken.items())
                         if kind == "unit" and i == index and other not in fixed
                         and mirror(other) not in fixed and other not in beside
                         and mirror(other) not in beside and taken[mirror(other)][2] == index)
            for place, group in ((donor, current), (slot, index)):
                taken[place] = ("unit", side, group)
                taken[mirror(place)] = ("unit", side, group)
        fixed |= {slot, mirror(slot)}
    return fixed


def balance(taken, side, fixed):
    """Swaps slot pairs between groups until each group has its share of units beside a gap."""
    edge = {c for c in SIDE_COLUMNS[side] if any(abs(column_x(c) - column_x(o)) > PITCH_X + 0.01
                                                 for o in (c - 1, c + 1) if 0 <= o < COLUMNS)}
    edge |= {c for c in SIDE_COLUMNS[side] if c in (0, COLUMNS - 1)}
    groups = [i for i in range(16) if i not in (5, 6, 7, 13, 14, 15)]
    movable = {}
    for slot, (kind, s, index) in taken.items():
        if (kind == "unit" and index in groups and slot < mirror(slot)
                and taken[mirror(slot)][2] == index and slot not in fixed):
            movable[slot] = index

    def count(index):
        return sum(1 for slot, (kind, s, i) in taken.items() if kind == "unit" and i == index and slot[0] in edge)

    units = {i: WEIGHTS[i % 8] for i in groups}
    share = sum(count(i) for i in groups) / sum(units.values())

    def cost():
        return sum((count(i) - share * units[i]) ** 2 for i in groups)

    best = cost()
    improved = True
    while improved:
        improved = False
        for a in sorted(movable):
            for b in sorted(movable):
                ia, ib = movable[a], movable[b]
                if ia == ib or (a[0] in edge) == (b[0] in edge) or a[1] != b[1]:
                    continue
                for slot, index in ((a, ib), (b, ia)):
                    taken[slot] = ("unit", side, index)
                    taken[mirror(slot)] = ("unit", side, index)
                trial = cost()
                if trial < best - 1e-9:
                    best = trial
                    movable[a], movable[b] = ib, ia
                    improved = True
                else:
                    for slot, index in ((a, ia), (b, ib)):
                        taken[slot] = ("unit", side, index)
                        taken[mirror(slot)] = ("unit", side, index)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    layer, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))


def draw_unit(cell, x, y):
    square(cell, MIM, x, y, MIM_HALF)
    square(cell, METAL5, x, y, PLATE_HALF)
    square(cell, VMIM, x, y, VMIM_HALF)
    square(cell, TOPMETAL1, x, y, PAD_HALF)


def draw_tap(cell, x, y):
    square(cell, ACTIV, x, y, 1.0)
    square(cell, PSD, x, y, 1.03)
    square(cell, SUBSTRATE, x, y, 1.0)
    for i in range(4):
        for j in range(4):
            square(cell, CONT, x - 0.54 + 0.36 * i, y - 0.54 + 0.36 * j, 0.08)
    square(cell, METAL1, x, y, 0.8)
    for metal in (METAL2, METAL3, METAL4):
        square(cell, metal, x, y, 0.8)
    for via in (VIA1, VIA2, VIA3, VIA4):
        for i in range(3):
            for j in range(3):
                square(cell, via, x - 0.5 + 0.5 * i, y - 0.5 + 0.5 * j, VIA / 2)


def track_y(row, track, used):
    pitch = min(PITCH_Y / used, TRACK_PITCH * (TRACKS - 1) / max(used - 1, 1))
    return row_y(row) + round((track - (used - 1) / 2) * pitch / GRID) * GRID


class Router:
    """Collects the bottom-plate connection points of each row and routes them to the trunks."""

    def __init__(self):
        self.points = {}
        self.low_rows = set()

    def add(self, row, net, x):
        self.points.setdefault(row, []).append((net, x))

    def route(self, cell, left_edge, right_edge, bottom, top):
        self.bottom, self.top = bottom, top
        self.step_left, self.step_right = left_edge + STEP_OFFSET, right_edge - STEP_OFFSET
        centre = (column_x(0) + column_x(COLUMNS - 1)) / 2

        # a row's points left of the centre reach the left trunk, the others the right one
        wanted = {}
        sides = {}
        for row, points in self.points.items():
            for net, x in points:
                side = "left" if x < centre else "right"
                sides.setdefault(net, set()).add(side)
                wanted.setdefault(row, {}).setdefault(net, set()).add(side)

        nets = sorted(sides)

        # nets with the most rows take the trunks nearest the array
        def order(side):
            on_side = [net for net in nets if side in sides[net]]
            rows = {net: sum(1 for by_net in wanted.values() if side in by_net.get(net, ())) for net in on_side}
            return sorted(on_side, key=lambda net: (-rows[net], net))

        left, right = order("left"), order("right")
        trunk_x = {("left", net): left_edge - k * TRUNK_PITCH for k, net in enumerate(left)}
        trunk_x.update({("right", net): right_edge + k * TRUNK_PITCH for k, net in enumerate(right)})

        # each half of a row reaches its own trunk, so no track spans the array
        # unless it joins the two trunks of a net
        intervals = {}
        for row, by_net in wanted.items():
            for net, used in by_net.items():
                for side in sorted(used):
                    xs = [x for n, x in self.points[row] if n == net and (x < centre) == (side == "left")]
                    if side == "left":
                        span = (trunk_x[("left", net)], max(xs))
                    else:
                        span = (min(xs), trunk_x[("right", net)])
                    intervals.setdefault(row, []).append((net, span))

        # the two trunks of a net meet where its two halves of a row come closest,
        # so the bridge between them is short
        joins = []
        for net in (net for net in nets if len(sides[net]) == 2):
            best = None
            for row, spans_here in intervals.items():
                halves = sorted(span for n, span in spans_here if n == net)
                if len(halves) == 2 and row not in self.low_rows:
                    gap = halves[1][0] - halves[0][1]
                    if best is None or gap < best[0]:
                        best = (gap, row)
            if best is None:
                joins.append(net)
                continue
            row = best[1]
            intervals[row] = [(n, span) for n, span in intervals[row] if n != net]
            intervals[row].append((net, (trunk_x[("left", net)], trunk_x[("right", net)])))

        # a net whose halves never share a row joins its trunks in a channel below or
        # above the frame, where no plate needs a via, so neighbouring joins alternate
        # between Metal2 and Metal4
        channel = {}
        for number, net in enumerate(joins):
            below = number % 2 == 0
            depth = number // 2
            y = (self.bottom - depth * JOIN_PITCH) if below else (self.top + depth * JOIN_PITCH)
            channel[net] = (y, METAL4 if depth % 2 else METAL2)

        spans = {}
        margin = VIA / 2 + 0.05
        for row in sorted(intervals):
            ends = [None] * TRACKS
            chosen = []
            for net, (low, high) in sorted(intervals[row], key=lambda item: item[1][0]):
                for track in range(TRACKS):
                    if ends[track] is None or ends[track] + 0.6 < low:
                        ends[track] = high
                        chosen.append((net, (low, high), track))
                        break
                else:
                    raise SystemExit(f"row {row}: more than {TRACKS} bottom-plate tracks needed")
            used = max(track for _, _, track in chosen) + 1

            # neighbouring tracks alternate between Metal2 and Metal3 inside the array,
            # and a Metal3 track steps up to Metal4 before it crosses the other trunks
            alternate = row not in self.low_rows
            for net, (low, high), track in chosen:
                y = track_y(row, track, used)
                upper = alternate and track % 2 == 1
                if upper:
                    inner_low, inner_high = max(low, self.step_left), min(high, self.step_right)
                    rect(cell, METAL3, inner_low - margin, y - TRACK_WIDTH / 2,
                         inner_high + margin, y + TRACK_WIDTH / 2)
                    steps = []
                    if low < self.step_left:
                        steps.append((low, self.step_left, self.step_left))
                    if high > self.step_right:
                        steps.append((self.step_right, high, self.step_right))
                    for start, end, step in steps:
                        rect(cell, METAL4, start - margin, y - TRACK_WIDTH / 2, end + margin, y + TRACK_WIDTH / 2)
                        square(cell, VIA3, step, y, VIA / 2)
                else:
                    rect(cell, METAL2, low - margin, y - TRACK_WIDTH / 2, high + margin, y + TRACK_WIDTH / 2)
                for point_net, x in self.points.get(row, []):
                    if point_net == net and low - 1e-6 <= x <= high + 1e-6:
                        square(cell, VIA4, x, y, VIA / 2)
                        square(cell, METAL4, x, y, 0.19)
                        square(cell, VIA3, x, y, VIA / 2)
                        if not upper:
                            # a pad only as tall as the track, to clear the Metal3 tracks beside it
                            rect(cell, METAL3, x - PAD_LENGTH / 2, y - TRACK_WIDTH / 2,
                                 x + PAD_LENGTH / 2, y + TRACK_WIDTH / 2)
                            square(cell, VIA2, x, y, VIA / 2)
                for side in ("left", "right"):
                    x = trunk_x.get((side, net))
                    if x is not None and low - 1e-6 <= x <= high + 1e-6:
                        square(cell, VIA3 if upper else VIA2, x, y, VIA / 2)
                        low_y, high_y = spans.get((side, net), (y, y))
                        spans[(side, net)] = (min(low_y, y), max(high_y, y))

        for net, (y, layer) in channel.items():
            low, high = trunk_x[("left", net)], trunk_x[("right", net)]
            rect(cell, layer, low - margin, y - TRACK_WIDTH / 2, high + margin, y + TRACK_WIDTH / 2)
            for side in ("left", "right"):
                square(cell, VIA3 if layer == METAL4 else VIA2, trunk_x[(side, net)], y, VIA / 2)
                low_y, high_y = spans[(side, net)]
                spans[(side, net)] = (min(low_y, y), max(high_y, y))

        for (side, net), (low, high) in spans.items():
            x = trunk_x[(side, net)]
            high = max(high, low + 0.6)
            rect(cell, METAL3, x - TRACK_WIDTH / 2, low - margin, x + TRACK_WIDTH / 2, high + margin)
            if side == "left" or "left" not in sides[net]:
                label(cell, METAL3, net, x, high)


def draw(slots):
    cell = gdstk.Cell("cdac_array")
    router = Router()
    strips = {}

    # units
    for (column, row), (kind, side, index) in sorted(slots.items()):
        x, y = column_x(column), row_y(row)
        if kind == "hole":
            continue
        draw_unit(cell, x, y)
        if kind in ("unit", "upper"):
            low, high = strips.get(column, (y, y))
            strips[column] = (min(low, y), max(high, y))
        if kind == "unit":
            router.add(row, bottom_net(side, index), x + 1.395)

    # lower units of the pairs: the pad carries the middle node over a tab to a bar
    # of Metal5 in the gap beside the unit, which reaches the upper unit's plate
    for side, units in LOWER_UNITS.items():
        inward = 1 if FREE_ROW[side] == 0 else -1
        for column, direction, index in units:
            x = column_x(column)
            y = row_y(FREE_ROW[side])
            y_upper = row_y(FREE_ROW[side] + inward)
            rect(cell, TOPMETAL1, x, y - PAD_HALF, x + direction * 2.78, y + PAD_HALF)
            square(cell, TOPVIA1, x + direction * 2.15, y, 0.21)
            rect(cell, METAL5, x + direction * 1.84, y - inward * PLATE_HALF,
                 x + direction * 2.46, y_upper)
            rect(cell, METAL5, x + direction * 1.5, y_upper - inward * PLATE_HALF,
                 x + direction * 2.46, y_upper)
            router.add(FREE_ROW[side], bottom_net(side, index), x - direction * 1.395)

    # holes that a strip crosses get a plate of Metal5 under the strip, tied to the ring
    shields = []
    for (column, row), (kind, side, _) in slots.items():
        if kind == "hole" and row == EXIT_ROW[side]:
            shields.append((column, row))

    # top-plate strips and bars
    for side, columns in SIDE_COLUMNS.items():
        xs = [column_x(c) for c in columns]
        low_x, high_x = min(xs) - PAD_HALF, max(xs) + PAD_HALF
        if side == "p":
            y0 = row_y(ROWS - 1) + BAR_OFFSET
        else:
            y0 = row_y(0) - BAR_OFFSET - BAR_WIDTH
        rect(cell, TOPMETAL1, low_x, y0, high_x, y0 + BAR_WIDTH)
        label(cell, TOPMETAL1, top_net(side), (low_x + high_x) / 2, y0 + BAR_WIDTH / 2)
        for column in columns:
            low, high = strips[column]
            x = column_x(column)
            if side == "p":
                rect(cell, TOPMETAL1, x - PAD_HALF, low - PAD_HALF, x + PAD_HALF, y0 + BAR_WIDTH / 2)
            else:
                rect(cell, TOPMETAL1, x - PAD_HALF, y0 + BAR_WIDTH / 2, x + PAD_HALF, high + PAD_HALF)

    # dummy ring, both plates on VSS through a tab of TopMetal1 over the frame
    left, right = column_x(-1), column_x(COLUMNS)
    bottom, top = row_y(-1), row_y(ROWS)
    ring = [(c, r) for c in (-1, COLUMNS) for r in range(-1, ROWS + 1)]
    ring += [(c, r) for c in range(COLUMNS) for r in (-1, ROWS)]
    for column, row in ring:
        x, y = column_x(column), row_y(row)
        draw_unit(cell, x, y)
        if column in (-1, COLUMNS):
            direction = -1 if column < 0 else 1
            rect(cell, TOPMETAL1, x, y - PAD_HALF, x + direction * 2.74, y + PAD_HALF)
            square(cell, TOPVIA1, x + direction * 2.11, y, 0.21)
        else:
            direction = -1 if row < 0 else 1
            rect(cell, TOPMETAL1, x - PAD_HALF, y, x + PAD_HALF, y + direction * 2.74)
            square(cell, TOPVIA1, x, y + direction * 2.11, 0.21)

    # frame of Metal5 on VSS, merged with the ring plates
    outer = PLATE_HALF + FRAME_WIDTH
    rect(cell, METAL5, left - outer, bottom - outer, left - PLATE_HALF, top + outer)
    rect(cell, METAL5, right + PLATE_HALF, bottom - outer, right + outer, top + outer)
    rect(cell, METAL5, left - outer, bottom - outer, right + outer, bottom - PLATE_HALF)
    rect(cell, METAL5, left - outer, top + PLATE_HALF, right + outer, top + outer)
    label(cell, METAL5, "VSS", left - PLATE_HALF - FRAME_WIDTH / 2, (bottom + top) / 2)

    for column, row in shields:
        x, y = column_x(column), row_y(row)
        ring_y = row_y(-1 if row == 0 else ROWS)
        square(cell, METAL5, x, y, PLATE_HALF)
        rect(cell, METAL5, x - 0.15, y, x + 0.15, ring_y)

    # the middle node of a pair floats, so the rows under the upper units keep
    # every track on Metal2, far below the plates, to keep other groups' charge off it
    for side in SIDE_COLUMNS:
        router.low_rows.add(FREE_ROW[side] + (1 if FREE_ROW[side] == 0 else -1))

    # substrate ties at two corners of the frame
    for x, y in ((left - 2.4, bottom - 2.4), (right + 2.4, top + 2.4)):
        draw_tap(cell, x, y)
        square(cell, METAL5, x, y, 1.0)

    # bottom-plate tracks and trunks
    trunk_left = left - outer - 1.0
    trunk_right = right + outer + 1.0
    router.route(cell, trunk_left, trunk_right, bottom - outer - 1.0, top + outer + 1.0)
    return cell


def report(slots):
    lines = []
    for side in ("p", "n"):
        for index in range(16):
            members = [slot for slot, (kind, s, i) in slots.items()
                       if s == side and i == index and kind != "hole"]
            xs = [column_x(c) for c, _ in members]
            ys = [row_y(r) for _, r in members]
            cx = sum(xs) / len(xs) - (column_x(0) + column_x(COLUMNS - 1)) / 2
            cy = sum(ys) / len(ys) - row_y(ROWS - 1) / 2
            beside = sum(1 for c, _ in members if c in (0, 3, 4, 7, 8, 11, 12, 15))
            lines.append(f"{bottom_net(side, index):5s} units {len(members):2d} beside a gap {beside:2d} "
                         f"centroid offset {cx:+.3f} {cy:+.3f} um")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="GDS file to write")
    parser.add_argument("--report", action="store_true", help="print each group's centroid")
    args = parser.parse_args()

    slots = placement()
    if args.report:
        print(report(slots))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw(slots))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    sys.exit(main())
