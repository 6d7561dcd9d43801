# ==============================================================================
#  test_model.py            runs of the real-number model
# ==============================================================================

import tempfile
import unittest
from pathlib import Path

import numpy as np

from spora import model

CASES = Path(__file__).resolve().parent / "cases"

COLD = """band = 1
cal_fail = 0
lock = 1
final_error_ps = 9.914
cold_lock_us = 4.9500
assertion_failures = 0
model/spora_model_tb.sv:190: $finish called at 10511000000 (1fs)
"""


class Figures(unittest.TestCase):

    def test_cold_case(self):
        values = model.figures(COLD, "cold")
        self.assertEqual(values["band"], 1)
        self.assertAlmostEqual(values["cold_lock_us"], 4.95)
        self.assertAlmostEqual(values["final_error_ps"], 9.914)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(model.ModelError, "cold_lock_us"):
            model.figures(COLD.replace("cold_lock_us = 4.9500\n", ""), "cold")
        with self.assertRaisesRegex(model.ModelError, "relock_us"):
            model.figures(COLD, "relock")

    def test_fatal_and_assertions_fail(self):
        for text in (COLD + "FATAL: model/spora_model_tb.sv:150: cold: not settled\n",
                     "ASSERTION  model: vctrl at 1.3 V\n" + COLD,
                     COLD.replace("assertion_failures = 0", "assertion_failures = 2"),
                     COLD.replace("cold_lock_us = 4.9500", "cold_lock_us = nan")):
            with self.subTest(text=text[:30]), self.assertRaises(model.ModelError):
                model.figures(text, "cold")

    def test_command_line(self):
        line = model.command("p.params", "step", 12, "t.trace", ["mode=wide", "phase_ps=300"], vvp="m.vvp")
        self.assertEqual(line, ["vvp", "-n", "m.vvp", "+params=p.params", "+case=step", "+ndiv=12",
                                "+trace=t.trace", "+mode=wide", "+phase_ps=300"])
        for args in (("p", "warm"), ("p", "cold", 16), ("p", "cold", None, None, ["mode wide"])):
            with self.subTest(args=args), self.assertRaises(ValueError):
                model.command(*args)


class Trace(unittest.TestCase):

    def test_good_trace(self):
        trace = model.read_trace(CASES / "model_trace_good.txt")
        np.testing.assert_allclose(trace["error"], [125e-12, 90e-12, 40e-12, 1e-12])
        np.testing.assert_array_equal(trace["lock"], [0, 0, 0, 1])
        self.assertAlmostEqual(trace["time"][-1], 80e-9)

    def test_garbled_traces_fail(self):
        for name in ("model_trace_short_row.txt", "model_trace_backwards.txt", "model_trace_bad_flag.txt"):
            with self.subTest(name=name), self.assertRaises(model.ModelError):
                model.read_trace(CASES / name)


class Run(unittest.TestCase):

    # build/model/spora_model_tb.vvp comes from make all, which make test runs first

    def test_cold_start_on_the_typical_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            values = model.run(CASES / "model_typical.params", "cold", folder, "cold", ratio=10, trace=True)
        self.assertEqual(values["cal_fail"], 0)
        self.assertEqual(values["lock"], 1)
        self.assertGreater(values["cold_lock_us"], 1)
        self.assertLess(values["cold_lock_us"], 12)
        self.assertGreater(values["trace"]["time"].size, 100)

    def test_missing_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(model.ModelError):
            model.run(Path(folder) / "none.params", "cold", folder, "cold")


class Table(unittest.TestCase):

    # The pump's charge beyond its small-signal line comes from the excess
    # table. A positive excess at large errors pulls a late feedback edge in
    # faster, a negative one slower, and inside 20 ps the table has no say.

    def step(self, folder, name, phase_ps, excess_ps):
        text = (CASES / "model_typical.params").read_text()
        lines = []
        for line in text.splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0] in ("x_narrow_p50", "x_narrow_p100", "x_narrow_p200"):
                line = f"{fields[0]} {excess_ps * 1e-12:g}"
            lines.append(line)
        path = Path(folder) / f"{name}.params"
        path.write_text("\n".join(lines) + "\n")
        values = model.run(path, "step", folder, name, ratio=10, trace=True,
                           plusargs=("mode=narrow", f"phase_ps={phase_ps}", "cycles=200"))
        return values["trace"]["error"]

    def test_excess_sign_at_large_errors(self):
        with tempfile.TemporaryDirectory() as folder:
            plain = self.step(folder, "plain", 200, 0)
            more = self.step(folder, "more", 200, 60)
            less = self.step(folder, "less", 200, -60)
        self.assertAlmostEqual(plain[0], more[0], delta=1e-15)
        self.assertLess(more[1], plain[1])
        self.assertGreater(less[1], plain[1])

    def test_no_excess_inside_20_ps(self):
        with tempfile.TemporaryDirectory() as folder:
            plain = self.step(folder, "plain", 15, 0)
            more = self.step(folder, "more", 15, 60)
        np.testing.assert_allclose(more, plain, rtol=0, atol=1e-16)

    def test_out_of_range_excess_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(model.ModelError):
            self.step(folder, "wild", 200, 20000)


if __name__ == "__main__":
    unittest.main()
