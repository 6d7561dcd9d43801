# ==============================================================================
#  test_logic.py            closing figures of the logic bench
# ==============================================================================

import importlib.util
import re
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
            with mock.patch.object(logic, "VVP", broken), mock.patch("sys.stderr"):
                with self.assertRaises(SystemExit) as caught:
                    logic.main()
        self.assertIn("exited with", str(caught.exception.code))


class Files(unittest.TestCase):

    def run_main(self, files, vvp=None):
        """logic.main() on these parameter files; its printed lines, or SystemExit."""
        with mock.patch.object(logic, "PARAMETER_FILES", tuple(files)), \
             mock.patch.object(logic, "VVP", vvp or logic.VVP), \
             mock.patch("builtins.print") as printed:
            logic.main()
        return [" ".join(str(part) for part in call.args) for call in printed.call_args_list]

    def test_every_corner_file_listed_and_present(self):
        names = [path.name for path in logic.PARAMETER_FILES]
        self.assertEqual(names, ["model_typical.params", "model_tt_1p20V_27C.params",
                                 "model_ss_1p14V_125C.params", "model_ff_1p26V_m40C.params"])
        for path in logic.PARAMETER_FILES:
            self.assertTrue(path.is_file(), path)

    def test_missing_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "fake.vvp"
            fake.write_text("")
            files = [logic.PARAMETER_FILES[0], Path(folder) / "model_nokit.params"]
            with self.assertRaises(SystemExit) as caught:
                self.run_main(files, fake)
        self.assertIn("parameter file missing", str(caught.exception.code))
        self.assertIn("model_nokit.params", str(caught.exception.code))

    def test_counts_summed_and_one_error_fails_in_either_order(self):
        good = ({"failures": 2, "unknown_outputs": 0}, 40, None)
        other = ({"failures": 1, "unknown_outputs": 3}, 41, None)
        broken = (None, 7, "testbench exited with 1")
        files = list(logic.PARAMETER_FILES[:2])
        with mock.patch.object(logic, "run_file", side_effect=[good, other]):
            lines = self.run_main(files)
        self.assertIn("cases = 81", lines)
        self.assertIn("failures = 3", lines)
        self.assertIn("unknown_outputs = 3", lines)
        for results in ([good, broken], [broken, good]):
            with self.subTest(first=results[0][2]), mock.patch.object(logic, "run_file", side_effect=results):
                with self.assertRaises(SystemExit) as caught:
                    self.run_main(files)
            self.assertIn("exited with 1", str(caught.exception.code))


class GarbledParameters(unittest.TestCase):

    # build/rtl/spora_logic_tb.vvp comes from make all, which make test runs first

    def garbled_run(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_garbled.params"
            path.write_text(text)
            with mock.patch.object(logic, "PARAMETER_FILES", (path,)), mock.patch("builtins.print"), \
                 mock.patch("sys.stderr"):
                with self.assertRaises(SystemExit) as caught:
                    logic.main()
        return str(caught.exception.code)

    def test_garbled_files_fail(self):
        typical = (logic.CASES / "model_typical.params").read_text()
        cases = {"not a number": re.sub(r"^c1(\s+)60e-12$", r"c1\1sixty", typical, flags=re.MULTILINE),
                 "a name left out": re.sub(r"^t_div\s+200e-12$", "", typical, flags=re.MULTILINE),
                 "kick given twice": typical + "kick_fc 20\nkick_fc -20\n",
                 "kick out of range": typical + "kick_fc 5000\n",
                 "empty": ""}
        for name, text in cases.items():
            with self.subTest(name=name):
                self.assertNotEqual(text, typical)
                self.assertIn("exited with", self.garbled_run(text))


if __name__ == "__main__":
    unittest.main()
