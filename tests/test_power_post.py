import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import convert_post  # noqa: E402
import power_post as post  # noqa: E402

PERIOD = 62.5e-9
START = 3.5 * PERIOD
FRAME = 16 * PERIOD
STEP = 1e-9


def record(vdd_current, vref_current, vcm_current, conversions=4):
    """Steady currents drawn from each supply, with a 10x spike during the settling conversion."""
    stop = START + conversions * FRAME + 2 * PERIOD
    table = {name: [] for name in ("time", "v(sample)", "i(vvdd)", "i(vvref)", "i(vvcm)", "v(vdd)",
                                   "v(vref_src)", "v(vcm_src)")}
    for index in range(int(stop / STEP) + 1):
        t = index * STEP
        cycle = ((t - START) % FRAME) / PERIOD if t >= START else 0.0
        scale = 10.0 if t < START + FRAME else 1.0
        table["time"].append(t)
        table["v(sample)"].append(1.2 if t < START or cycle < 5 else 0.0)
        table["i(vvdd)"].append(-scale * vdd_current)
        table["i(vvref)"].append(-scale * vref_current)
        table["i(vvcm)"].append(-scale * vcm_current)
        table["v(vdd)"].append(1.2)
        table["v(vref_src)"].append(1.0)
        table["v(vcm_src)"].append(0.5)
    return table


REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.00e-05   0.00e+00   1.00e-09   1.00e-05  50.0%
----------------------------------------------------------------
Total                  1.50e-05   5.00e-06   2.00e-09   2.00e-05 100.0%
"""


class PowerTest(unittest.TestCase):
    def test_known_currents(self):
        # 10 uA from VDD, 5 uA from VREF, 2 uA returned into VCM
        power = post.analog_power(record(10e-6, 5e-6, -2e-6))
        self.assertAlmostEqual(power, 1.2 * 10e-6 + 1.0 * 5e-6 - 0.5 * 2e-6, delta=1e-9)

    def test_settling_conversion_is_left_out(self):
        self.assertAlmostEqual(post.analog_power(record(10e-6, 0, 0)), 12e-6, delta=1e-9)

    def test_report_total(self):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "power.rpt")
        with open(path, "w") as handle:
            handle.write(REPORT)
        self.assertAlmostEqual(post.logic_power(path), 2.0e-5)
        with open(path, "w") as handle:
            handle.write(REPORT.replace("2.00e-05 100.0%", "n/a 100.0%"))
        with self.assertRaises(convert_post.BenchError):
            post.logic_power(path)
        with open(path, "w") as handle:
            handle.write(REPORT.replace("Total ", "Sum "))
        with self.assertRaises(convert_post.BenchError):
            post.logic_power(path)

    def test_missing_report_fails_plainly(self):
        with self.assertRaises(convert_post.BenchError) as caught:
            post.logic_power(os.path.join(tempfile.mkdtemp(), "none.rpt"))
        self.assertIn("routed netlist", str(caught.exception))

    def test_range_flag(self):
        for value in ("1", "1.0", "1.00", " 1.0"):
            self.assertIs(post.fast_range(value), True, value)
        for value in ("0", "0.0", "-0.0"):
            self.assertIs(post.fast_range(value), False, value)
        for value in ("0.5", "2", "10", "-1", "", "fast", "nan", "inf", None):
            with self.assertRaises(convert_post.BenchError, msg=repr(value)):
                post.fast_range(value)

    def test_script_reads_the_report_of_its_range(self):
        root = tempfile.mkdtemp()
        folder = os.path.join(root, "run")
        os.makedirs(os.path.join(root, "build", "flow", "sar_ctrl"))
        os.makedirs(folder)
        for name, total in (("fast", "3.00e-05"), ("low", "4.00e-06")):
            with open(os.path.join(root, "build", "flow", "sar_ctrl", f"power_{name}.rpt"), "w") as handle:
                handle.write(REPORT.replace("2.00e-05 100.0%", f"{total} 100.0%"))
        table = record(10e-6, 0, 0)
        names = list(table)
        with open(os.path.join(folder, "power.dat"), "w") as handle:
            handle.write(" ".join(names) + "\n")
            for index in range(len(table["time"])):
                handle.write(" ".join(f"{table[name][index]:.9e}" for name in names) + "\n")
        script = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "benches", "power_post.py"))
        for flag, logic in (("1.0", "30.000"), ("0.0", "4.000"), ("1", "30.000"), ("0", "4.000")):
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_FAST=flag)
            result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True,
                                    cwd=root)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn(f"logic_uw = {logic}", result.stdout)
        environment["SIGNOFF_FAST"] = "0.5"
        result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True, cwd=root)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("total_uw", result.stdout)

    def test_script_without_data_or_report_fails(self):
        folder = tempfile.mkdtemp()
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "power_post.py")
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_FAST="1")
        result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("total_uw", result.stdout)
        environment["SIGNOFF_FAST"] = ""
        result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
