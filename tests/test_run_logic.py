import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import run_logic  # noqa: E402

BENCH_LOG = """fail at 259281.251 ns, cycle 0: DOUT 259, expected 258
checks = 1648974
conversions = 2286
failures = 3
tb/logic_bench.sv:311: $finish called at 12664032250 (1ps)
"""


class Figures(unittest.TestCase):
    def test_known_answer(self):
        found = run_logic.figures(BENCH_LOG, ("checks", "conversions"), "failures")
        self.assertEqual(found, {"checks": 1648974, "conversions": 2286, "failures": 3})

    def test_reset_log(self):
        text = "samples = 208\nunknown_outputs = 0\n"
        self.assertEqual(run_logic.figures(text, ("samples",), "unknown_outputs"),
                         {"samples": 208, "unknown_outputs": 0})

    def test_missing_summary(self):
        text = BENCH_LOG.replace("failures = 3\n", "")
        with self.assertRaises(run_logic.RunError):
            run_logic.figures(text, ("checks",), "failures")

    def test_no_figures(self):
        with self.assertRaises(run_logic.RunError):
            run_logic.figures("FATAL: watchdog: the bench did not finish\n", ("checks",), "failures")

    def test_garbled_value(self):
        for value in ("x", "-1", "2.5", ""):
            with self.subTest(value=value):
                text = BENCH_LOG.replace("failures = 3", f"failures = {value}")
                with self.assertRaises(run_logic.RunError):
                    run_logic.figures(text, ("checks",), "failures")

    def test_summary_not_last(self):
        text = "checks = 10\nfailures = 0\nconversions = 4\n"
        with self.assertRaises(run_logic.RunError):
            run_logic.figures(text, ("checks",), "failures")

    def test_nothing_checked(self):
        text = "checks = 0\nconversions = 0\nfailures = 0\n"
        with self.assertRaises(run_logic.RunError):
            run_logic.figures(text, ("checks", "conversions"), "failures")

    def test_missing_count(self):
        with self.assertRaises(run_logic.RunError):
            run_logic.figures("failures = 0\n", ("checks",), "failures")

    def test_repeated_figure(self):
        with self.assertRaises(run_logic.RunError):
            run_logic.figures("checks = 5\nfailures = 0\nfailures = 0\n", ("checks",), "failures")


class Run(unittest.TestCase):
    def test_failing_tool(self):
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "tool.log")
            with self.assertRaises(run_logic.RunError):
                run_logic.run([sys.executable, "-c", "print('checks = 1'); raise SystemExit(3)"], log)
            with open(log) as handle:
                self.assertIn("checks = 1", handle.read())

    def test_tool_output(self):
        with tempfile.TemporaryDirectory() as folder:
            text = run_logic.run([sys.executable, "-c", "print('failures = 0')"], os.path.join(folder, "tool.log"))
            self.assertEqual(text.strip(), "failures = 0")


if __name__ == "__main__":
    unittest.main()
