# ==============================================================================
#  test_charge.py           net charge of a current
# ==============================================================================

import unittest
from pathlib import Path

import numpy as np

from spora import charge, waves

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


class NetCharge(unittest.TestCase):

    def setUp(self):
        self.time = np.array([0.0, 1.0, 2.0, 3.0, 3.5, 4.0, 5.0]) * NS
        self.current = np.array([0.0, 1.0, 0.0, 0.0, -4.0, 0.0, 0.0]) * 1e-3

    def test_pulses(self):
        for start, stop, expected in ((0.0, 2.5, 1e-12),
                                      (2.5, 5.0, -2e-12),
                                      (0.0, 5.0, -1e-12),
                                      (0.5, 1.0, 0.375e-12)):
            with self.subTest(start=start, stop=stop):
                self.assertAlmostEqual(charge.net_charge(self.time, self.current, start * NS, stop * NS),
                                       expected, delta=1e-24)

    def test_real_file(self):
        # The source charges 1 pF, so its charge is -C dV.
        table = waves.read_table(CASES / "wrdata_rc.txt", ["i(v1)", "v(out)"])
        for start, stop in ((1.0, 5.08), (5.08, 11.0)):
            with self.subTest(start=start, stop=stop):
                change = np.diff(np.interp([start * NS, stop * NS], table["time"], table["v(out)"]))[0]
                measured = charge.net_charge(table["time"], table["i(v1)"], start * NS, stop * NS)
                self.assertAlmostEqual(measured / (-1e-12 * change), 1.0, delta=0.005)

    def test_bad_input(self):
        with self.assertRaisesRegex(ValueError, "outside the data"):
            charge.net_charge(self.time, self.current, 0.0, 6 * NS)
        with self.assertRaisesRegex(ValueError, "does not increase"):
            charge.net_charge(self.time[::-1], self.current, 0.0, 5 * NS)


if __name__ == "__main__":
    unittest.main()
