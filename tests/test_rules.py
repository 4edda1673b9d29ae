import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import rules  # noqa: E402

METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


class Drawing:
    """A one-cell layout of rectangles in um, written to a temporary GDS."""

    def __init__(self, folder):
        self.folder = folder
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("TOP")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
        return self

    def write(self, name="test.gds"):
        path = Path(self.folder) / name
        self.layout.write(str(path))
        return path


def counts(path):
    lines, _ = rules.check(path)
    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = int(value)
    return found


class WideSpacing(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def pair(self, layer, width, space, run, other=0.2):
        drawing = Drawing(self.folder.name)
        drawing.box(layer, 0, 0, width, run)
        drawing.box(layer, width + space, 0, width + space + other, run)
        return counts(drawing.write())

    def test_metal1_beside_wide_line(self):
        self.assertEqual(self.pair(METAL1, 0.5, 0.20, 2.0)["metal1_wide_violations"], 1)
        self.assertEqual(self.pair(METAL1, 0.5, 0.23, 2.0)["metal1_wide_violations"], 0)

    def test_metal1_narrow_lines_and_short_run_pass(self):
        self.assertEqual(self.pair(METAL1, 0.25, 0.20, 2.0)["metal1_wide_violations"], 0)
        self.assertEqual(self.pair(METAL1, 0.5, 0.20, 0.9)["metal1_wide_violations"], 0)

    def test_wide_line_on_either_side(self):
        drawing = Drawing(self.folder.name)
        drawing.box(METAL1, 0, 0, 0.2, 2.0).box(METAL1, 0.4, 0, 0.9, 2.0)
        self.assertEqual(counts(drawing.write())["metal1_wide_violations"], 1)

    def test_metal2_limits(self):
        self.assertEqual(self.pair(METAL2, 0.5, 0.23, 2.0)["metal2_wide_violations"], 1)
        self.assertEqual(self.pair(METAL2, 0.5, 0.25, 2.0)["metal2_wide_violations"], 0)
        self.assertEqual(self.pair(METAL2, 0.38, 0.23, 2.0)["metal2_wide_violations"], 0)
        self.assertEqual(self.pair(METAL1, 0.5, 0.23, 2.0)["metal2_wide_violations"], 0)

    def test_two_wide_plates(self):
        self.assertEqual(self.pair((67, 0), 3.2, 0.21, 3.2, other=3.2)["metal5_wide_violations"], 1)
        self.assertEqual(self.pair((67, 0), 3.2, 0.24, 3.2, other=3.2)["metal5_wide_violations"], 0)

    def test_very_wide_line(self):
        found = self.pair(METAL2, 10.5, 0.5, 12.0)
        self.assertEqual(found["metal2_very_wide_violations"], 1)
        self.assertEqual(found["metal2_wide_violations"], 0)
        self.assertEqual(self.pair(METAL2, 10.5, 0.61, 12.0)["metal2_very_wide_violations"], 0)
        self.assertEqual(self.pair(METAL2, 10.5, 0.5, 9.0)["metal2_very_wide_violations"], 0)

    def test_topmetal2(self):
        self.assertEqual(self.pair(TOPMETAL2, 6.0, 4.9, 60.0, other=2.0)["topmetal2_wide_violations"], 1)
        self.assertEqual(self.pair(TOPMETAL2, 6.0, 5.1, 60.0, other=2.0)["topmetal2_wide_violations"], 0)
        self.assertEqual(self.pair(TOPMETAL2, 6.0, 4.9, 40.0, other=2.0)["topmetal2_wide_violations"], 0)

    def test_nothing_to_measure_is_said(self):
        drawing = Drawing(self.folder.name)
        drawing.box(METAL1, 0, 0, 0.2, 2.0)
        lines, violations = rules.check(drawing.write())
        self.assertEqual(violations, 0)
        self.assertTrue(any("metal1_wide found no line wider than 0.3 um" in line for line in lines))
        self.assertTrue(any("LU.b found no N+ active" in line for line in lines))


class LatchUp(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def tie(self, drawing, x):
        drawing.box(rules.ACTIV, x, 0, x + 1, 1).box(rules.PSD, x - 0.2, -0.2, x + 1.2, 1.2)
        return drawing.box(rules.CONT, x + 0.4, 0.4, x + 0.56, 0.56)

    def test_distance_to_tie(self):
        for gap, expected in ((15.0, 0), (25.0, 1)):
            drawing = self.tie(Drawing(self.folder.name), 0)
            drawing.box(rules.ACTIV, 1 + gap, 0, 2 + gap, 1)
            found = counts(drawing.write(f"gap{gap}.gds"))
            self.assertEqual(found["lu_b_nplus_areas"], 1)
            self.assertEqual(found["lu_b_violations"], expected, gap)

    def test_distance_is_measured_on_the_diagonal(self):
        for corner, expected in ((13.0, 0), (16.0, 1)):
            drawing = self.tie(Drawing(self.folder.name), 0)
            drawing.box(rules.ACTIV, 1 + corner, 1 + corner, 2 + corner, 2 + corner)
            self.assertEqual(counts(drawing.write(f"diagonal{corner}.gds"))["lu_b_violations"], expected, corner)

    def test_every_part_of_a_long_area_counts(self):
        drawing = self.tie(Drawing(self.folder.name), 0)
        drawing.box(rules.ACTIV, 5, 0, 40, 1)
        self.assertEqual(counts(drawing.write())["lu_b_violations"], 1)

    def test_inside_nwell_and_uncontacted_tie(self):
        drawing = self.tie(Drawing(self.folder.name), 0)
        drawing.box(rules.ACTIV, 30, 0, 31, 1).box(rules.NWELL, 29, -1, 32, 2)
        self.assertEqual(counts(drawing.write("well.gds"))["lu_b_nplus_areas"], 0)
        drawing = Drawing(self.folder.name)
        drawing.box(rules.ACTIV, 0, 0, 1, 1).box(rules.PSD, -0.2, -0.2, 1.2, 1.2)
        drawing.box(rules.ACTIV, 5, 0, 6, 1)
        self.assertEqual(counts(drawing.write("bare.gds"))["lu_b_violations"], 1)


class Inputs(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(rules.RuleError):
            rules.check("/nonexistent/none.gds")
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
            self.assertEqual(rules.main(["/nonexistent/none.gds"]), 1)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
            with self.assertRaises(rules.RuleError):
                rules.check(path)

    def test_violation_sets_exit_code(self):
        with tempfile.TemporaryDirectory() as folder:
            drawing = Drawing(folder)
            drawing.box(METAL1, 0, 0, 0.5, 2.0).box(METAL1, 0.7, 0, 0.9, 2.0)
            path = drawing.write()
            with redirect_stdout(io.StringIO()):
                self.assertEqual(rules.main([str(path)]), 1)


if __name__ == "__main__":
    unittest.main()
