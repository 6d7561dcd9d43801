# ==============================================================================
#  test_waves.py            wrdata reader and trace checks
# ==============================================================================

import unittest
from pathlib import Path

import numpy as np

from spora import waves

CASES = Path(__file__).resolve().parent / "cases"


class ReadTable(unittest.TestCase):

    def test_real_file(self):
        table = waves.read_table(CASES / "wrdata_rc.txt", ["V(IN)", "i(vdd)"])
        self.assertEqual(sorted(table), ["V(IN)", "i(vdd)", "time"])
        self.assertEqual(table["time"].size, 153)
        self.assertEqual(table["time"][0], 0.0)
        self.assertEqual(table["time"][-1], 12e-9)
        self.assertTrue(np.all(table["i(vdd)"] == -1.2e-4))
        self.assertEqual(table["V(IN)"].max(), 1.2)

    def test_column_order(self):
        table = waves.read_table(CASES / "wrdata_rc.txt", ["i(v1)", "v(out)", "v(in)"])
        ohm = (table["v(out)"] - table["v(in)"]) / 1e3
        np.testing.assert_allclose(table["i(v1)"], ohm, rtol=1e-6, atol=1e-12)

    def test_missing_file(self):
        with self.assertRaisesRegex(ValueError, "cannot be read"):
            waves.read_table(CASES / "no_such_file.txt", ["v(out)"])

    def test_missing_column(self):
        with self.assertRaisesRegex(ValueError, r"no column v\(fb\)"):
            waves.read_table(CASES / "wrdata_rc.txt", ["v(out)", "v(fb)"])

    def test_name_string(self):
        with self.assertRaisesRegex(ValueError, "list of vector names"):
            waves.read_table(CASES / "wrdata_rc.txt", "v(out)")

    def test_bad_files(self):
        expected = {
            "wrdata_garbled.txt":        "line 4",
            "wrdata_short_row.txt":      "line 5: 4 fields",
            "wrdata_time_backwards.txt": "time does not increase",
            "wrdata_not_finite.txt":     r"v\(out\) is not finite",
            "wrdata_no_header.txt":      "wr_vecnames",
            "wrdata_two_scales.txt":     "wr_singlescale",
            "wrdata_header_only.txt":    "0 data rows",
        }
        for name, message in expected.items():
            with self.subTest(name=name), self.assertRaisesRegex(ValueError, message):
                waves.read_table(CASES / name, ["v(out)"])


class Traces(unittest.TestCase):

    def test_integral(self):
        time = [0.0, 1.0, 3.0, 4.0]
        value = [0.0, 2.0, 2.0, 0.0]
        self.assertAlmostEqual(waves.integral(time, value, 0.0, 4.0), 6.0)
        self.assertAlmostEqual(waves.integral(time, value, 0.5, 3.5), 5.5)

    def test_integral_window_outside(self):
        for start, stop in ((-1.0, 2.0), (1.0, 4.5), (2.0, 2.0), (3.0, 1.0)):
            with self.subTest(start=start, stop=stop), self.assertRaises(ValueError):
                waves.integral([0.0, 1.0, 4.0], [1.0, 1.0, 1.0], start, stop)

    def test_bad_traces(self):
        for time, value in (([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
                            ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
                            ([0.0, 1.0, 2.0], [0.0, 1.0]),
                            ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
                            ([0.0], [0.0])):
            with self.subTest(time=time, value=value), self.assertRaises(ValueError):
                waves.check_trace(time, value)


if __name__ == "__main__":
    unittest.main()
