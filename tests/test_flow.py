# ==============================================================================
#  test_flow.py             figures of the flow bench
# ==============================================================================

import importlib.util
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC  = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow  = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


class Figures(unittest.TestCase):

    def test_last_router_count(self):
        self.assertEqual(flow.route_violations(CASES / "flow_route.txt"), 3)

    def test_router_log_missing_or_without_count(self):
        with self.assertRaisesRegex(ValueError, "no router log"):
            flow.route_violations(CASES / "no_such_route.txt")
        with self.assertRaisesRegex(ValueError, "no violation count"):
            flow.route_violations(CASES / "flow_checks.rpt")

    def test_violators_counted(self):
        self.assertEqual(flow.electrical_violations(CASES / "flow_checks.rpt"), 2)
        self.assertEqual(flow.electrical_violations(CASES / "flow_route.txt"), 0)
        with self.assertRaisesRegex(ValueError, "no check report"):
            flow.electrical_violations(CASES / "no_such_checks.rpt")

    def test_values_once_each(self):
        text = "setup_slack_slow = 3.5\nhold_slack_slow = -0.25\nother = 1\n"
        self.assertEqual(flow.values(text, ["setup_slack_slow", "hold_slack_slow"]),
                         {"setup_slack_slow": 3.5, "hold_slack_slow": -0.25})
        with self.assertRaisesRegex(ValueError, "hold_slack_fast printed 0 times"):
            flow.values(text, ["hold_slack_fast"])
        with self.assertRaisesRegex(ValueError, "printed 2 times"):
            flow.values(text + "setup_slack_slow = 4\n", ["setup_slack_slow"])
        with self.assertRaises(ValueError):
            flow.values("setup_slack_slow = fast\n", ["setup_slack_slow"])

    def test_worst_in_both_orders(self):
        first = {"setup_slack_slow": 1.25, "setup_slack_fast": 4.0, "hold_slack_slow": 0.5, "hold_slack_fast": -0.1}
        second = {"setup_slack_slow": 4.0, "setup_slack_fast": 1.25, "hold_slack_slow": -0.1, "hold_slack_fast": 0.5}
        for figures in (first, second):
            self.assertEqual(flow.worst(figures, "setup"), 1.25)
            self.assertEqual(flow.worst(figures, "hold"), -0.1)


if __name__ == "__main__":
    unittest.main()
