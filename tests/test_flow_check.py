import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_check as check  # noqa: E402

TIMING = """corner = slow
liberty = /opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
setup_slack_ns = 3.8606
hold_slack_ns = 0.4082
"""

DRC = """violation type: Short
\tsrcs: net:_412_ net:_413_
\tbbox = ( 41.28, 60.9 ) - ( 41.48, 61.1 ) on Layer Metal2
violation type: Metal2 spacing
\tsrcs: net:UP[3] net:_90_
\tbbox = ( 12.0, 8.4 ) - ( 12.2, 8.6 ) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 46.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = {count}.
"""


class FlowCheckTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_timing_known_answer(self):
        self.assertEqual(check.read_timing(self.write("slow.rpt", TIMING)), (3.8606, 0.4082))

    def test_worst_of_unequal_corners_in_both_orders(self):
        self.assertEqual(check.worst({"slow": (3.9, 0.41), "fast": (4.7, 0.16)}), (3.9, 0.16))
        self.assertEqual(check.worst({"fast": (4.7, 0.16), "slow": (3.9, 0.41)}), (3.9, 0.16))
        self.assertEqual(check.worst({"slow": (-1.5, 0.2), "fast": (2.0, -0.3)}), (-1.5, -0.3))
        self.assertEqual(check.worst({"fast": (2.0, -0.3), "slow": (-1.5, 0.2)}), (-1.5, -0.3))

    def test_no_corner_fails(self):
        with self.assertRaises(check.CheckError):
            check.worst({})

    def test_missing_timing_report_fails(self):
        with self.assertRaises(check.CheckError):
            check.read_timing(os.path.join(self.folder, "none.rpt"))

    def test_garbled_timing_report_fails(self):
        for text in (TIMING.replace("hold_slack_ns", "hold"), TIMING.replace("0.4082", "INF?"),
                     TIMING + "setup_slack_ns = 1.0\n", ""):
            with self.assertRaises(check.CheckError):
                check.read_timing(self.write("slow.rpt", text))

    def test_routing_known_answer(self):
        report = self.write("drc.rpt", DRC)
        self.assertEqual(check.read_routing(report, self.write("route.log", ROUTE_LOG.format(count=2))), 2)
        empty = self.write("empty.rpt", "")
        self.assertEqual(check.read_routing(empty, self.write("route.log", ROUTE_LOG.format(count=0))), 0)

    def test_routing_report_that_disagrees_with_the_log_fails(self):
        # an empty report left by a router that stopped early
        empty = self.write("empty.rpt", "")
        with self.assertRaises(check.CheckError):
            check.read_routing(empty, self.write("route.log", ROUTE_LOG.format(count=2)))

    def test_missing_or_garbled_routing_report_fails(self):
        log = self.write("route.log", ROUTE_LOG.format(count=0))
        with self.assertRaises(check.CheckError):
            check.read_routing(os.path.join(self.folder, "none.rpt"), log)
        with self.assertRaises(check.CheckError):
            check.read_routing(self.write("drc.rpt", "detailed_route crashed\n"), log)
        with self.assertRaises(check.CheckError):
            check.read_routing(self.write("drc.rpt", DRC), self.write("route.log", "no count here\n"))

    def test_antennas_known_answer(self):
        self.assertEqual(check.read_antennas(self.write("antennas.rpt", "antenna_nets = 3\n")), 3)

    def test_missing_or_garbled_antenna_report_fails(self):
        with self.assertRaises(check.CheckError):
            check.read_antennas(os.path.join(self.folder, "none.rpt"))
        for text in ("antenna_nets = \n", "antenna_nets = many\n", "antenna_nets = 1.5\n", "Found 0 net violations.\n"):
            with self.assertRaises(check.CheckError):
                check.read_antennas(self.write("antennas.rpt", text))

    def test_script_without_a_routed_design_fails(self):
        saved = check.RESULTS
        check.RESULTS = self.folder
        try:
            self.assertNotEqual(check.main(), 0)
        finally:
            check.RESULTS = saved


if __name__ == "__main__":
    unittest.main()
