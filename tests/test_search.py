# ==============================================================================
#  test_search.py           cold start records of the band search bench
# ==============================================================================

import importlib.util
import unittest
from pathlib import Path

from spora import model

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC  = importlib.util.spec_from_file_location("search_bench", ROOT / "benches" / "search.py")
search = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(search)


def record(name):
    return (CASES / name).read_text()


class Outcome(unittest.TestCase):

    def test_locked(self):
        self.assertEqual(search.outcome(record("search_cold_locked.txt"), 0), (0, 0, 1))

    def test_cal_fail(self):
        self.assertEqual(search.outcome(record("search_cold_cal_fail.txt"), 1), (0, 1, 0))

    def test_locked_with_exit_code(self):
        with self.assertRaisesRegex(model.ModelError, "exited with 1"):
            search.outcome(record("search_cold_locked.txt"), 1)

    def test_cut_short(self):
        with self.assertRaisesRegex(model.ModelError, "0 lines for lock"):
            search.outcome(record("search_cold_cut_short.txt"), 1)

    def test_stopped_for_another_reason(self):
        with self.assertRaisesRegex(model.ModelError, "without its own message"):
            search.outcome(record("search_cold_other_stop.txt"), 1)

    def test_locked_with_failed_assertion(self):
        text = record("search_cold_locked.txt").replace("assertion_failures = 0", "assertion_failures = 2")
        with self.assertRaisesRegex(model.ModelError, "2 assertions failed"):
            search.outcome(text, 0)

    def test_line_printed_twice(self):
        text = record("search_cold_locked.txt").replace("lock = 1", "lock = 1\nlock = 1")
        with self.assertRaisesRegex(model.ModelError, "2 lines for lock"):
            search.outcome(text, 0)


class Parameters(unittest.TestCase):

    def test_corner_values_replace_design_values(self):
        curves = {band: {"coeffs": (1e8 * (band + 1), 2e8, -3e7)} for band in range(4)}
        filtered = {"v_bottom": 0.31, "v_middle": 0.55, "v_top": 0.79, "r_preset": 3100.0,
                    "r_narrow": 9.5e3, "r_wide": 2.4e3, "c1": 61e-12, "c2": 1.6e-12}
        values = search.parameters({"vdd": 1.14}, curves, filtered)
        self.assertEqual(values["vdd"], 1.14)
        self.assertEqual(values["band2_c0"], 3e8)
        self.assertEqual(values["band3_c2"], -3e7)
        self.assertEqual(values["v_top"], 0.79)
        self.assertEqual(values["r_wide"], 2.4e3)
        typical = search.blocks.read_parameters(search.TYPICAL)
        self.assertEqual(values["t_reset"], typical["t_reset"])
        self.assertEqual(values["g_narrow0"], typical["g_narrow0"])


if __name__ == "__main__":
    unittest.main()
