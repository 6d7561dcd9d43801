# ==============================================================================
#  test_power.py            mean supply power
# ==============================================================================

import unittest
from pathlib import Path

import numpy as np

from spora import power, waves

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


class MeanPower(unittest.TestCase):

    def setUp(self):
        self.time = np.array([0.0, 4.0, 6.0, 10.0]) * NS
        self.current = np.array([-1.0, -1.0, -3.0, -3.0]) * 1e-3

    def test_constant(self):
        self.assertAlmostEqual(power.mean_power(self.time, np.full(4, -2e-3), 1.2, 0.0, 10 * NS),
                               2.4e-3, delta=1e-12)

    def test_windows(self):
        for start, stop, expected in ((0.0, 10.0, 2.4e-3),
                                      (0.0, 5.0, 1.32e-3),
                                      (6.0, 10.0, 3.6e-3),
                                      (1.0, 3.0, 1.2e-3)):
            with self.subTest(start=start, stop=stop):
                mean = power.mean_power(self.time, self.current, 1.2, start * NS, stop * NS)
                self.assertAlmostEqual(mean, expected, delta=1e-12)

    def test_absorbing_source(self):
        self.assertAlmostEqual(power.mean_power(self.time, -self.current, 1.2, 0.0, 10 * NS),
                               -2.4e-3, delta=1e-12)

    def test_supply_trace(self):
        volts = np.array([1.2, 1.2, 1.0, 1.0])
        self.assertAlmostEqual(power.mean_power(self.time, self.current, volts, 0.0, 10 * NS),
                               2.1e-3, delta=1e-12)

    def test_real_file(self):
        table = waves.read_table(CASES / "wrdata_rc.txt", ["i(vdd)"])
        self.assertAlmostEqual(power.mean_power(table["time"], table["i(vdd)"], 1.2, 1 * NS, 11 * NS),
                               144e-6, delta=1e-12)

    def test_bad_input(self):
        for start, stop in ((-1.0, 5.0), (5.0, 11.0), (5.0, 5.0)):
            with self.subTest(start=start, stop=stop), self.assertRaisesRegex(ValueError, "window"):
                power.mean_power(self.time, self.current, 1.2, start * NS, stop * NS)
        with self.assertRaisesRegex(ValueError, "volts has shape"):
            power.mean_power(self.time, self.current, [1.2, 1.2], 0.0, 10 * NS)
        with self.assertRaisesRegex(ValueError, "supply current has shape"):
            power.mean_power(self.time, self.current[:3], 1.2, 0.0, 10 * NS)


if __name__ == "__main__":
    unittest.main()
