# ==============================================================================
#  test_logic.py            closing figures of the logic bench
# ==============================================================================

import importlib.util
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


class Figures(unittest.TestCase):

    def test_counts_in_either_order(self):
        lines = ["case a: passed", "unknown_outputs = 3", "failures = 12"]
        self.assertEqual(logic.figures(lines), {"failures": 12, "unknown_outputs": 3})
        self.assertEqual(logic.figures(lines[::-1]), {"failures": 12, "unknown_outputs": 3})

    def test_other_names_ignored(self):
        lines = ["failures = 0", "unknown_outputs = 0", "cases = 24", "FAIL  x: lock held at 1.0 us"]
        self.assertEqual(logic.figures(lines), {"failures": 0, "unknown_outputs": 0})

    def test_missing_line(self):
        with self.assertRaisesRegex(ValueError, "no line for unknown_outputs"):
            logic.figures(["failures = 0", "case a: passed"])
        with self.assertRaisesRegex(ValueError, "no line for failures, unknown_outputs"):
            logic.figures([])

    def test_garbled_count(self):
        for value in ["1.5", "-1", "x", "nan"]:
            with self.subTest(value=value), self.assertRaisesRegex(ValueError, "not a count"):
                logic.figures([f"failures = {value}", "unknown_outputs = 0"])

    def test_printed_twice(self):
        with self.assertRaisesRegex(ValueError, "printed twice"):
            logic.figures(["failures = 0", "unknown_outputs = 0", "failures = 1"])

    def test_missing_build_fails(self):
        with mock.patch.object(logic, "VVP", ROOT / "build" / "rtl" / "no_such_testbench.vvp"):
            with self.assertRaises(SystemExit) as caught:
                logic.main()
        self.assertNotEqual(caught.exception.code, 0)
        self.assertNotEqual(caught.exception.code, None)

    def test_broken_testbench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = Path(folder) / "broken.vvp"
            broken.write_text("not a compiled testbench\n")
            with mock.patch.object(logic, "VVP", broken):
                with self.assertRaises(SystemExit) as caught:
                    logic.main()
        self.assertIn("exited with", str(caught.exception.code))


if __name__ == "__main__":
    unittest.main()
