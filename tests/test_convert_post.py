import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import convert_post as post  # noqa: E402

PERIOD = 62.5e-9
STEP = 0.5e-9
START = 3.5 * PERIOD
FRAME = 16 * PERIOD
CU = 5e-15
VREF = 1.0
VCM = 0.5
VDD = 1.2


def synthetic(inputs, codes, alpha=1.0, vref_pulse=(1e-3, 20e-9), vref_return=0.0, decision_codes=None,
              draws=(), offset=0.0, glitches=()):
    """A convert.dat image: one settling conversion, then one conversion per input.

    draws adds VREF current triangles of 20 ns, as (cycle, peak), 2 ns into that cycle of every
    conversion; offset is added to the top-plate difference throughout; glitches holds a top plate
    at a level over the first 12.5 ns of cycle 10, as (conversion, plate, level) with conversion 1
    the first measured one.
    """
    inputs = [inputs[0]] + list(inputs)
    codes = [codes[0]] + list(codes)
    decision_codes = codes if decision_codes is None else [decision_codes[0]] + list(decision_codes)
    count = len(inputs)
    stop = START + count * FRAME + 2 * PERIOD
    names = ["time", "v(sample)", "v(decp_buf)", "v(inp_src)", "v(inn_src)", "v(vref_src)", "v(vcm_src)",
             "v(vref)", "v(xcore.topp)", "v(xcore.topn)", "i(vvref)", "i(vvcm)", "i(vcu)"]
    names += [f"v(dout{bit})" for bit in reversed(range(10))]
    table = {name: [] for name in names}
    steps = int(stop / STEP)
    peak, width = vref_pulse
    for index in range(steps + 1):
        t = index * STEP
        frame = max(0, min(count - 1, int((t - START) // FRAME))) if t >= START else 0
        local = t - START - frame * FRAME
        cycle = local / PERIOD
        x = inputs[frame]
        sampling = t < START or cycle < 5
        bit = int(cycle - 5.5) if 5.5 <= cycle < 15.5 else None
        decision = (decision_codes[frame] >> (9 - bit)) & 1 if bit is not None else 0
        shown = codes[frame - 1] if frame >= 1 else 0
        if t >= START + count * FRAME:
            shown = codes[-1]
        differential = x * VREF - (0.5 * alpha * VREF if cycle >= 6 else 0.0)
        # a triangle of VREF current early in cycle 6, and a returned lobe in cycle 15
        since = local - 6 * PERIOD
        drawn = peak * (1 - abs(2 * since / width - 1)) if 0 <= since <= width else 0.0
        back = local - 15 * PERIOD
        returned = vref_return * (1 - abs(2 * back / width - 1)) if 0 <= back <= width else 0.0
        for cycle_at, height in draws:
            since_draw = local - cycle_at * PERIOD - 2e-9
            if 0 <= since_draw <= 20e-9:
                drawn += height * (1 - abs(since_draw / 10e-9 - 1))
        ramp = CU / 100e-9 if 20e-9 <= t <= 120e-9 else 0.0
        row = {
            "time": t,
            "v(sample)": VDD if sampling else 0.0,
            "v(decp_buf)": VDD * decision,
            "v(inp_src)": VCM + 0.5 * x * VREF,
            "v(inn_src)": VCM - 0.5 * x * VREF,
            "v(vref_src)": VREF,
            "v(vcm_src)": VCM,
            "v(vref)": VREF,
            "v(xcore.topp)": VCM + 0.5 * (differential + offset),
            "v(xcore.topn)": VCM - 0.5 * (differential + offset),
            "i(vvref)": -(drawn - returned),
            "i(vvcm)": 0.0,
            "i(vcu)": -ramp,
        }
        for conversion, plate, level in glitches:
            if frame == conversion and t >= START and 10 <= cycle < 10.2:
                row[f"v(xcore.top{plate})"] = level
        for bit in range(10):
            row[f"v(dout{bit})"] = VDD * ((shown >> bit) & 1)
        for name in names:
            table[name].append(row[name])
    return table


def write(table, path):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index in range(len(table["time"])):
            handle.write(" ".join(f"{table[name][index]:.9e}" for name in names) + "\n")


INPUTS = [-0.8, -0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6]
LINE = [round(512 + 500 * x) for x in INPUTS]


def leverage(index):
    mean = sum(INPUTS) / len(INPUTS)
    sxx = sum((x - mean) ** 2 for x in INPUTS)
    return 1 / len(INPUTS) + (INPUTS[index] - mean) ** 2 / sxx


class FitTest(unittest.TestCase):
    def test_straight_codes_have_no_error(self):
        slope, intercept, worst = post.fit_line(INPUTS, LINE)
        self.assertAlmostEqual(slope, 500, places=6)
        self.assertAlmostEqual(intercept, 512, places=6)
        self.assertAlmostEqual(worst, 0, places=6)

    def test_one_code_off_gives_its_residual(self):
        for index, offset in ((0, 4), (3, -6)):
            codes = list(LINE)
            codes[index] += offset
            _, _, worst = post.fit_line(INPUTS, codes)
            self.assertAlmostEqual(worst, offset * (1 - leverage(index)), places=6)

    def test_worst_residual_in_either_order(self):
        for first, last in ((3, -5), (-5, 3)):
            codes = list(LINE)
            codes[1] += first
            codes[6] += last
            _, _, worst = post.fit_line(INPUTS, codes)
            self.assertLess(worst, -3.5)

    def test_equal_inputs_are_refused(self):
        with self.assertRaises(post.BenchError):
            post.fit_line([0.1] * 8, LINE)


class ChargeTest(unittest.TestCase):
    def test_triangle_and_returned_lobe(self):
        time = [index * 1e-9 for index in range(101)]
        current = [1e-3 * (1 - abs(t / 10e-9 - 1)) if t <= 20e-9 else 0.0 for t in time]
        current = [i - (2e-3 * (1 - abs((t - 50e-9) / 10e-9 - 1)) if 50e-9 <= t <= 70e-9 else 0.0)
                   for t, i in zip(time, current)]
        self.assertAlmostEqual(post.charge(time, current, 0, 100e-9, positive_only=True), 10e-12, delta=1e-16)
        flipped = [-i for i in current]
        self.assertAlmostEqual(post.charge(time, flipped, 0, 100e-9, positive_only=True), 20e-12, delta=1e-16)
        self.assertAlmostEqual(post.charge(time, current, 0, 100e-9), -10e-12, delta=1e-16)

    def test_window_outside_record_fails(self):
        with self.assertRaises(post.BenchError):
            post.charge([0, 1e-9], [0, 0], 0, 2e-9)


class AnalyseTest(unittest.TestCase):
    def test_known_converter(self):
        summary = post.analyse(synthetic(INPUTS, LINE, alpha=0.98))
        codes = [r["code"] for r in summary["conversions"]]
        self.assertEqual(codes, LINE)
        self.assertAlmostEqual(summary["alpha"], 0.98, places=3)
        self.assertAlmostEqual(summary["gain_error_pct"], 100 * (500 * 0.98 / 512 - 1), places=2)
        self.assertAlmostEqual(summary["offset_lsb"], 0.5, places=6)
        self.assertAlmostEqual(summary["cu"], CU, delta=CU * 1e-3)
        self.assertEqual(summary["dout_errors"], 0)
        # 1 mA triangle over 20 ns is 10 pC, 2000 C·VREF² at 5 fF
        for result in summary["conversions"]:
            self.assertAlmostEqual(result["vref_energy"], 2000, delta=2)

    def test_returned_charge_is_not_credited(self):
        summary = post.analyse(synthetic(INPUTS, LINE, vref_return=0.5e-3))
        for result in summary["conversions"]:
            self.assertAlmostEqual(result["vref_energy"], 2000, delta=2)

    def test_half_gain_and_swapped_sign(self):
        half = [round(512 + 250 * x) for x in INPUTS]
        self.assertAlmostEqual(post.analyse(synthetic(INPUTS, half))["gain_error_pct"], -51.2, delta=0.3)
        swapped = [round(512 - 500 * x) for x in INPUTS]
        self.assertLess(post.analyse(synthetic(INPUTS, swapped))["gain_error_pct"], -190)

    def test_stuck_converter_shows_in_gain(self):
        summary = post.analyse(synthetic(INPUTS, [1023] * len(INPUTS)))
        self.assertAlmostEqual(abs(summary["worst_residual"]), 0, places=6)
        self.assertAlmostEqual(summary["gain_error_pct"], -100, places=6)
        self.assertAlmostEqual(summary["offset_lsb"], 511.5, places=6)

    def test_dout_from_another_conversion(self):
        shifted = [LINE[0]] + LINE[:-1]
        summary = post.analyse(synthetic(INPUTS, LINE, decision_codes=shifted))
        self.assertEqual(summary["dout_errors"], len(INPUTS) - 1)


class CycleGroupTest(unittest.TestCase):
    def test_draws_land_in_their_groups(self):
        # 2000 C·VREF² a milliampere of peak; the cycle 6 triangle of 1 mA is always there
        draws = ((1, 0.5e-3), (4, 0.25e-3), (5, 2e-3), (14, 0.1e-3), (15, 3e-3))
        summary = post.analyse(synthetic(INPUTS, LINE, draws=draws))
        for result in summary["conversions"]:
            groups = result["vref_groups"]
            self.assertAlmostEqual(groups["sample"], 1500, delta=2)
            self.assertAlmostEqual(groups["bits"], 6200, delta=4)
            self.assertAlmostEqual(groups["return"], 6000, delta=4)
            self.assertAlmostEqual(sum(groups.values()), result["vref_energy"], delta=0.01)

    def test_returned_charge_in_cycle_15_is_not_credited(self):
        # the returned lobe sits early in cycle 15, the draw in its second half
        summary = post.analyse(synthetic(INPUTS, LINE, vref_return=0.5e-3, draws=((15.5, 1e-3),)))
        for result in summary["conversions"]:
            self.assertAlmostEqual(result["vref_groups"]["return"], 2000, delta=2)
            self.assertAlmostEqual(result["vref_groups"]["bits"], 2000, delta=2)

    def test_report_names_each_group(self):
        lines = post.report(post.analyse(synthetic(INPUTS, LINE, draws=((15, 1e-3),))))
        figures = dict(line.split(" = ") for line in lines)
        for number in range(1, len(INPUTS) + 1):
            self.assertEqual(float(figures[f"vref_sample_{number}"]), 0)
            self.assertAlmostEqual(float(figures[f"vref_bits_{number}"]), 2000, delta=2)
            self.assertAlmostEqual(float(figures[f"vref_return_{number}"]), 2000, delta=2)


class TopPlateTest(unittest.TestCase):
    def test_floating_range_and_worst_in_either_order(self):
        # the plain synthetic hold spans -0.145 to 1.145 V, so the glitches lie outside it
        for first, last in ((-0.3, -0.2), (-0.2, -0.3)):
            glitches = ((2, "n", first), (6, "p", last), (4, "p", 1.25))
            summary = post.analyse(synthetic(INPUTS, LINE, alpha=0.98, glitches=glitches))
            conversions = summary["conversions"]
            self.assertAlmostEqual(conversions[1]["top_low"], first, places=6)
            self.assertAlmostEqual(conversions[5]["top_low"], last, places=6)
            self.assertAlmostEqual(conversions[3]["top_high"], 1.25, places=6)
            lines = post.report(summary)
            self.assertIn("top_low = -0.3000", lines)
            self.assertIn("top_high = 1.2500", lines)

    def test_glitch_between_edges_is_not_settled(self):
        for first, last in ((-0.3, -0.2), (-0.2, -0.3)):
            glitches = ((2, "n", first), (6, "p", last), (4, "p", 1.25))
            summary = post.analyse(synthetic(INPUTS, LINE, alpha=0.98, glitches=glitches))
            plain = post.analyse(synthetic(INPUTS, LINE, alpha=0.98))
            for glitched, result in zip(summary["conversions"], plain["conversions"]):
                self.assertAlmostEqual(glitched["top_settled_low"], result["top_settled_low"], places=6)
                self.assertAlmostEqual(glitched["top_settled_high"], result["top_settled_high"], places=6)

    def test_settled_range_holds_the_last_step(self):
        summary = post.analyse(synthetic(INPUTS, LINE, alpha=0.98))
        for x, result in zip(INPUTS, summary["conversions"]):
            swing = max(abs(x), abs(x - 0.49))
            self.assertAlmostEqual(result["top_settled_low"], VCM - 0.5 * swing * VREF, delta=1e-4)
            self.assertAlmostEqual(result["top_settled_high"], VCM + 0.5 * swing * VREF, delta=1e-4)
        lines = post.report(summary)
        self.assertIn("top_settled_low = -0.1450", lines)
        self.assertIn("top_settled_high = 1.1450", lines)

    def test_plain_hold_stays_inside_the_differences(self):
        summary = post.analyse(synthetic(INPUTS, LINE, alpha=0.98))
        for x, result in zip(INPUTS, summary["conversions"]):
            swing = max(abs(x), abs(x - 0.49))
            self.assertAlmostEqual(result["top_low"], VCM - 0.5 * swing * VREF, delta=1e-4)
            self.assertAlmostEqual(result["top_high"], VCM + 0.5 * swing * VREF, delta=1e-4)

    def test_sampled_error_has_its_sign_and_scale(self):
        # 1.953 mV a LSB at VREF = 1 V
        for offset, expected in ((2 / 512, 2.0), (-1 / 512, -1.0)):
            summary = post.analyse(synthetic(INPUTS, LINE, offset=offset))
            for result in summary["conversions"]:
                self.assertAlmostEqual(result["sample_error_lsb"], expected, delta=0.002)
            self.assertIn(f"sample_error_lsb = {abs(expected):.4f}", post.report(summary))


class CpuTest(unittest.TestCase):
    def setUp(self):
        self.path = os.path.join(tempfile.mkdtemp(), "run.log")

    def log(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)
        return post.cpu_seconds(self.path)

    def test_reads_the_analysis_time(self):
        text = "No. of Data Rows : 9\nTotal analysis time (seconds) = 312.25\nTotal elapsed time (seconds) = 400.1 \n"
        self.assertAlmostEqual(self.log(text), 312.25)

    def test_missing_zero_or_garbled_time_fails(self):
        for text in ("Total elapsed time (seconds) = 400.1 \n", "Total analysis time (seconds) = 0\n",
                     "Total analysis time (seconds) = 3x1\n", "Total analysis time (seconds) = nan\n"):
            with self.assertRaises(post.BenchError):
                self.log(text)

    def test_missing_log_fails(self):
        with self.assertRaises(post.BenchError):
            post.cpu_seconds(self.path)


class InputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "convert.dat")

    def run_post(self, log="Total analysis time (seconds) = 312.25\n"):
        if log is not None:
            with open(os.path.join(self.folder, "run.log"), "w") as handle:
                handle.write(log)
        environment = dict(os.environ, SIGNOFF_DIR=self.folder)
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "convert_post.py")
        return subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)

    def test_good_file_prints_figures(self):
        write(synthetic(INPUTS, LINE), self.path)
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("error_lsb = 0.000", result.stdout)
        self.assertIn("code_8 = 812", result.stdout)
        self.assertIn("cpu_s = 312.2", result.stdout)

    def test_missing_run_time_fails(self):
        write(synthetic(INPUTS, LINE), self.path)
        for log in (None, "Total elapsed time (seconds) = 400.1 \n"):
            result = self.run_post(log)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("cpu_s", result.stdout)

    def test_missing_file_fails(self):
        result = self.run_post()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("error_lsb", result.stdout)

    def test_missing_column_fails(self):
        table = synthetic(INPUTS, LINE)
        del table["i(vvref)"]
        write(table, self.path)
        self.assertNotEqual(self.run_post().returncode, 0)

    def test_garbled_value_fails(self):
        write(synthetic(INPUTS, LINE), self.path)
        with open(self.path) as handle:
            lines = handle.readlines()
        lines[500] = lines[500].replace("e", "x", 1)
        with open(self.path, "w") as handle:
            handle.writelines(lines)
        self.assertNotEqual(self.run_post().returncode, 0)

    def test_truncated_record_fails(self):
        write(synthetic(INPUTS, LINE), self.path)
        with open(self.path) as handle:
            lines = handle.readlines()
        with open(self.path, "w") as handle:
            handle.writelines(lines[: len(lines) // 4])
        self.assertNotEqual(self.run_post().returncode, 0)

    def test_nan_fails(self):
        table = synthetic(INPUTS, LINE)
        table["v(sample)"][100] = float("nan")
        write(table, self.path)
        self.assertNotEqual(self.run_post().returncode, 0)


if __name__ == "__main__":
    unittest.main()
