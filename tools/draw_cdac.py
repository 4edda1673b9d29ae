#!/usr/bin/env python3
"""Draws cdac_array as GDS: the P and N sides as two halves mirrored about the comparator's axis."""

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
TOPVIA_HALF = 0.21

# plates at the space beside a wide Metal5 line along a row; the rows stand further apart,
# to cut the coupling between the plates of different groups
PITCH = 3.44
ROW_PITCH = 3.8

# each half is 16 columns by 8 rows, column 0 on the drivers' edge and row 0 at the
# bottom; capitals are the M half's groups (32 down to 1), small letters the L half's,
# and every group is point-symmetric about the block centre except the two lone units
ROWS_DRAWN = [
    "AAAAAAAAaaaaaaaa",
    "AAAAAAAAaaaaaaaa",
    "BBBBBBBBbbbbbbbb",
    ".CCCCDDEFeddcccc",
    "ccccddefEDDCCCC.",
    "bbbbbbbbBBBBBBBB",
    "aaaaaaaaAAAAAAAA",
    "aaaaaaaaAAAAAAAA",
]
# runs whose tracks leave their own row for the next one, to thin the two centre rows' bundles
MOVED_RUNS = {(3, "c"): 2, (3, "d"): 2, (4, "C"): 5, (4, "D"): 5}
COLUMNS = len(ROWS_DRAWN[0])
ROWS = len(ROWS_DRAWN)

# the dummy columns stand 6 um from the last units, so that the grid's line ends see
# little of them, and the two halves' dummy tabs keep the TopMetal1 space across the axis
AXIS_GAP = 9.7
SIDE_PITCH = 6.0

# series pairs in a row of their own above and below the block, the upper unit on the
# grid's column two over: each middle plate stands 2.1 um or more from every other plate
PAIR_OFFSET = 5.5
RING_OFFSET = 7.0
PAIR_SPAN = 7.2
PAIRS = {"top": [(0, 6), (4, 7)], "bottom": [(0, 14), (4, 15)]}

# bottom-plate tracks (Metal2 and Metal3) under each row, trunks (Metal3) beyond the frame
TRACK_PITCH = 0.42
TRACK_SPREAD = 2.4
JOG_OFFSET = 0.85
TRACK_WIDTH = 0.2
VIA = 0.19
VIA_OFFSET = 1.395
TRUNK_PITCH = 0.84
FRAME_WIDTH = 1.4
PAD_LENGTH = 0.76
MARGIN = VIA / 2 + 0.05


def group_index(code):
    return "ABCDEF".index(code) if code.isupper() else 8 + "abcdef".index(code)


def runs(codes):
    """First and last index of each stretch of units, holes breaking them."""
    found, start = [], None
    for index, code in enumerate(list(codes) + ["."]):
        if code != "." and start is None:
            start = index
        elif code == "." and start is not None:
            found.append((start, index - 1))
            start = None
    return found


def column_u(column):
    """Distance of a column's centre from the axis."""
    return AXIS_GAP + (COLUMNS - 1 - column) * PITCH


def row_y(row):
    return row * ROW_PITCH


PAIR_Y = {"bottom": -PAIR_OFFSET, "top": row_y(ROWS - 1) + PAIR_OFFSET}
RING_Y = (PAIR_Y["bottom"] - RING_OFFSET, PAIR_Y["top"] + RING_OFFSET)
RING_U = (column_u(COLUMNS - 1) - SIDE_PITCH, column_u(0) + SIDE_PITCH)


class Half:
    """Draws one side in its own frame: u runs from the axis towards that side's drivers."""

    def __init__(self, cell, side):
        self.cell = cell
        self.side = side
        self.sign = -1 if side == "p" else 1
        self.points = {}
        self.local = set()
        self.jogs = []

    def net(self, index):
        return f"B{self.side.upper()}{index}"

    def rect(self, layer, u0, y0, u1, y1):
        x0, x1 = self.sign * u0, self.sign * u1
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, u, y, half):
        self.rect(layer, u - half, y - half, u + half, y + half)

    def label(self, layer, text, u, y):
        layer, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (self.sign * u, y), layer=layer, texttype=texttype))

    def unit(self, u, y):
        self.square(MIM, u, y, MIM_HALF)
        self.square(METAL5, u, y, PLATE_HALF)
        self.square(VMIM, u, y, VMIM_HALF)
        self.square(TOPMETAL1, u, y, PAD_HALF)

    def bottom(self, index, u, y, kind="via"):
        self.points.setdefault(y, []).append((self.net(index), u + VIA_OFFSET, kind))

    def draw(self):
        self.block()
        self.pairs()
        self.ring()
        self.route()

    def block(self):
        for row, text in enumerate(ROWS_DRAWN):
            y = row_y(row)
            used = [column for column, code in enumerate(text) if code != "."]
            for column in used:
                self.unit(column_u(column), y)
                self.bottom(group_index(text[column]), column_u(column), y)

            # a moved run's track ends inside the run and reaches the next row's bundle on
            # a Metal4 jog under the run's own nearest plate
            for code in sorted(set(text) - {"."}):
                if (row, code) in MOVED_RUNS:
                    net = self.net(group_index(code))
                    jog = column_u(text.index(code)) + JOG_OFFSET
                    target = row_y(MOVED_RUNS[(row, code)])
                    self.local.add((y, net))
                    self.points[y].append((net, jog, "jog"))
                    self.points.setdefault(target, []).append((net, jog, "jog"))
                    self.jogs.append((net, jog, y, target))

        # a TopMetal1 grid over the units, a line on every row and on every other column, each
        # ending half a gap past its last plate; every group but the lone units has half its
        # units on the column lines. Beside a hole the ends stop 0.3 um short, to keep the
        # TopMetal1 space across the hole's corner.
        reach = PLATE_HALF + (PITCH - 2 * PLATE_HALF) / 2
        reach_y = PLATE_HALF + (ROW_PITCH - 2 * PLATE_HALF) / 2
        for row, text in enumerate(ROWS_DRAWN):
            for first, last in runs(text):
                high = reach - 0.3 if first > 0 else reach
                low = reach - 0.3 if last < COLUMNS - 1 else reach
                self.rect(TOPMETAL1, column_u(last) - low, row_y(row) - PAD_HALF,
                          column_u(first) + high, row_y(row) + PAD_HALF)
        for column in range(0, COLUMNS, 2):
            for first, last in runs([text[column] for text in ROWS_DRAWN]):
                low = reach_y - 0.3 if first > 0 else reach_y
                high = reach_y - 0.3 if last < ROWS - 1 else reach_y
                self.rect(TOPMETAL1, column_u(column) - PAD_HALF, row_y(first) - low,
                          column_u(column) + PAD_HALF, row_y(last) + high)
        self.label(TOPMETAL1, f"TOP{self.side.upper()}", column_u(COLUMNS // 2), row_y(0))

    def pairs(self):
        reach = PLATE_HALF + (PITCH - 2 * PLATE_HALF) / 2
        reach_y = PLATE_HALF + (ROW_PITCH - 2 * PLATE_HALF) / 2
        for place, pairs in PAIRS.items():
            y = PAIR_Y[place]
            strip_y = row_y(0) if place == "bottom" else row_y(ROWS - 1)
            outward = 1 if place == "top" else -1
            for number, (column, index) in enumerate(pairs):
                upper = column_u(column + 2)
                lower = upper + PAIR_SPAN
                self.unit(lower, y)
                self.unit(upper, y)

                # middle node: the lower unit's pad reaches a tab of the upper unit's plate
                # through a TopVia1, keeping 1.64 um of TopMetal1 space from the upper pad
                tab_end = upper + PAD_HALF + 1.66
                via = tab_end + 0.42 + TOPVIA_HALF
                self.rect(TOPMETAL1, tab_end, y - PAD_HALF, lower, y + PAD_HALF)
                self.square(TOPVIA1, via, y, TOPVIA_HALF)
                self.rect(METAL5, upper, y - TOPVIA_HALF - 0.1, via + TOPVIA_HALF + 0.1, y + TOPVIA_HALF + 0.1)

                # upper unit's pad to the nearest row strip
                self.rect(TOPMETAL1, upper - PAD_HALF, y, upper + PAD_HALF, strip_y)

                # the lower unit gets the grid's arms, so that its capacitor matches a unit of the
                # block; the upper unit keeps a bare pad, since its arms would add top-plate parasitic
                self.rect(TOPMETAL1, lower, y - PAD_HALF, lower + reach, y + PAD_HALF)
                self.rect(TOPMETAL1, lower - PAD_HALF, y - reach_y, lower + PAD_HALF, y + reach_y)

                # a Metal2 plate of the pair's own bottom net under the middle plate takes the middle
                # node's coupling off the substrate, where it would count as top-plate parasitic
                self.rect(METAL2, upper - PLATE_HALF, y - PLATE_HALF, upper + PLATE_HALF, y + PLATE_HALF)
                self.rect(METAL2, upper, y - TRACK_WIDTH / 2, lower + VIA_OFFSET, y + TRACK_WIDTH / 2)

                # the second pair's track runs outside the row, clear of the first pair's middle plate
                if number == 0:
                    self.bottom(index, lower, y)
                else:
                    band = y + outward * PAIR_OFFSET / 2
                    via_u = lower + VIA_OFFSET
                    self.stack(via_u, y, METAL2)
                    self.rect(METAL2, via_u - TRACK_WIDTH / 2, y - outward * MARGIN, via_u + TRACK_WIDTH / 2, band)
                    self.points.setdefault(band, []).append((self.net(index), via_u, "band"))

    def ring(self):
        rows = [row_y(row) for row in range(ROWS)] + list(PAIR_Y.values()) + list(RING_Y)
        slots = [(u, y) for u in RING_U for y in rows]
        slots += [(column_u(column), y) for column in range(COLUMNS) for y in RING_Y]
        outer = PLATE_HALF + FRAME_WIDTH
        low_u, high_u = RING_U[0] - outer, RING_U[1] + outer
        low_y, high_y = RING_Y[0] - outer, RING_Y[1] + outer

        # dummies, both plates on VSS through a TopMetal1 tab and a TopVia1 on the frame
        for u, y in slots:
            self.unit(u, y)
            if u in RING_U:
                direction = -1 if u == RING_U[0] else 1
                self.rect(TOPMETAL1, u, y - PAD_HALF, u + direction * 2.74, y + PAD_HALF)
                self.square(TOPVIA1, u + direction * 2.11, y, TOPVIA_HALF)
            else:
                direction = -1 if y == RING_Y[0] else 1
                self.rect(TOPMETAL1, u - PAD_HALF, y, u + PAD_HALF, y + direction * 2.74)
                self.square(TOPVIA1, u, y + direction * 2.11, TOPVIA_HALF)

        # Metal5 frame on VSS, merged with the dummy plates and reaching the axis
        self.rect(METAL5, 0, low_y, RING_U[0] - PLATE_HALF, high_y)
        self.rect(METAL5, RING_U[1] + PLATE_HALF, low_y, high_u, high_y)
        self.rect(METAL5, low_u, low_y, high_u, RING_Y[0] - PLATE_HALF)
        self.rect(METAL5, low_u, RING_Y[1] + PLATE_HALF, high_u, high_y)
        if self.side == "p":
            self.label(METAL5, "VSS", RING_U[0] / 2, (low_y + high_y) / 2)

        # substrate ties just outside the two corners on the axis side
        for y in (low_y - 1.1, high_y + 1.1):
            self.tap(low_u + 1.6, y)

    def tap(self, u, y):
        self.square(ACTIV, u, y, 1.0)
        self.square(PSD, u, y, 1.03)
        self.square(SUBSTRATE, u, y, 1.0)
        for i in range(4):
            for j in range(4):
                self.square(CONT, u - 0.54 + 0.36 * i, y - 0.54 + 0.36 * j, 0.08)
        for metal in (METAL1, METAL2, METAL3, METAL4):
            self.square(metal, u, y, 0.8)
        for via in (VIA1, VIA2, VIA3, VIA4):
            for i in range(3):
                for j in range(3):
                    self.square(via, u - 0.5 + 0.5 * i, y - 0.5 + 0.5 * j, VIA / 2)
        self.square(METAL5, u, y, 1.15)

    def stack(self, u, y, layer):
        """Via stack from a plate down to a track on layer."""
        self.square(VIA4, u, y, VIA / 2)
        self.square(METAL4, u, y, 0.19)
        self.square(VIA3, u, y, VIA / 2)
        if layer == METAL2:
            # a pad only as tall as the track, to clear the Metal3 tracks beside it
            self.rect(METAL3, u - PAD_LENGTH / 2, y - TRACK_WIDTH / 2, u + PAD_LENGTH / 2, y + TRACK_WIDTH / 2)
            self.square(VIA2, u, y, VIA / 2)

    def route(self):
        nets = [self.net(index) for index in range(16)]
        trunk_start = RING_U[1] + PLATE_HALF + FRAME_WIDTH + 1.0
        trunk = {net: trunk_start + k * TRUNK_PITCH for k, net in enumerate(nets)}
        step = trunk_start - 0.5
        spans = {}
        placed = {}

        for y, points in sorted(self.points.items()):
            by_net = {}
            for net, u, kind in points:
                by_net.setdefault(net, []).append((u, kind))

            # tracks that do not overlap share a slot
            slots, chosen = [], []
            for net in sorted(by_net, key=lambda net: min(u for u, _ in by_net[net])):
                start = min(u for u, _ in by_net[net])
                end = max(u for u, _ in by_net[net]) if (y, net) in self.local else trunk[net]
                slot = next((k for k, last in enumerate(slots) if last + 0.6 < start), len(slots))
                slots[slot:slot + 1] = [end]
                chosen.append((net, start, end, slot))
            pitch = max(TRACK_PITCH, TRACK_SPREAD / max(len(slots) - 1, 1))

            for net, start, end, track in chosen:
                offset = (track - (len(slots) - 1) / 2) * pitch
                track_y = y + round(offset / 0.005) * 0.005
                layer = METAL3 if track % 2 else METAL2
                placed[(y, net)] = (track_y, layer)

                if (y, net) in self.local:
                    self.rect(layer, start - MARGIN, track_y - TRACK_WIDTH / 2, end + MARGIN, track_y + TRACK_WIDTH / 2)

                # a Metal3 track steps up to Metal4 before it crosses the other trunks
                elif layer == METAL3:
                    self.rect(METAL3, start - MARGIN, track_y - TRACK_WIDTH / 2, step + MARGIN, track_y + TRACK_WIDTH / 2)
                    self.rect(METAL4, step - MARGIN, track_y - TRACK_WIDTH / 2, trunk[net] + MARGIN,
                              track_y + TRACK_WIDTH / 2)
                    self.square(VIA3, step, track_y, VIA / 2)
                    self.square(VIA3, trunk[net], track_y, VIA / 2)
                else:
                    self.rect(METAL2, start - MARGIN, track_y - TRACK_WIDTH / 2, trunk[net] + MARGIN,
                              track_y + TRACK_WIDTH / 2)
                    self.square(VIA2, trunk[net], track_y, VIA / 2)
                for u, kind in by_net[net]:
                    if kind == "via":
                        self.stack(u, track_y, layer)
                if (y, net) not in self.local:
                    low, high = spans.get(net, (track_y, track_y))
                    spans[net] = (min(low, track_y), max(high, track_y))

        for net, u, source, target in self.jogs:
            ends = [placed[(source, net)], placed[(target, net)]]
            low, high = sorted(track_y for track_y, _ in ends)
            self.rect(METAL4, u - TRACK_WIDTH / 2, low - MARGIN, u + TRACK_WIDTH / 2, high + MARGIN)
            for track_y, layer in ends:
                self.square(VIA3, u, track_y, VIA / 2)
                if layer == METAL2:
                    self.rect(METAL3, u - PAD_LENGTH / 2, track_y - TRACK_WIDTH / 2, u + PAD_LENGTH / 2,
                              track_y + TRACK_WIDTH / 2)
                    self.square(VIA2, u, track_y, VIA / 2)

        for net, (low, high) in spans.items():
            u = trunk[net]
            self.rect(METAL3, u - TRACK_WIDTH / 2, low - MARGIN, u + TRACK_WIDTH / 2, max(high, low + 0.6) + MARGIN)
            self.label(METAL3, net, u, high)


def report():
    lines = []
    centre_u, centre_y = (column_u(0) + column_u(COLUMNS - 1)) / 2, row_y(ROWS - 1) / 2
    for code in "ABCDEFabcdef":
        members = [(column_u(column), row_y(row)) for row, text in enumerate(ROWS_DRAWN)
                   for column, unit in enumerate(text) if unit == code]
        du = sum(u for u, _ in members) / len(members) - centre_u
        dy = sum(y for _, y in members) / len(members) - centre_y
        lines.append(f"group {group_index(code):2d} units {len(members):2d} centroid offset {du:+.3f} {dy:+.3f} um")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="GDS file to write")
    parser.add_argument("--report", action="store_true", help="print each group's centroid")
    args = parser.parse_args()

    if args.report:
        print(report())
    cell = gdstk.Cell("cdac_array")
    for side in ("p", "n"):
        Half(cell, side).draw()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    sys.exit(main())
