# ==============================================================================
#  test_loopgain.py         phase margin with known answers
# ==============================================================================

import math
import unittest

import numpy as np

from spora import loopgain

# Hand case without C2 or delay: G = I K (1 + s R C) / (N C s^2). With
# I K / (N C) = 1 / (sqrt(2) (R C)^2) the gain is one at w = 1 / (R C), where
# the zero gives 45 degrees: 45 degrees of margin at 265.26 kHz.
R, C1, KVCO, RATIO = 10e3, 60e-12, 330e6, 10
HAND_CURRENT = RATIO * C1 / (math.sqrt(2) * (R * C1) ** 2 * KVCO)
HAND_CROSSOVER = 1 / (2 * math.pi * R * C1)


class Margin(unittest.TestCase):

    def test_hand_case(self):
        frequency, degrees = loopgain.margin(HAND_CURRENT, R, C1, 0.0, KVCO, RATIO, 0.0)
        self.assertAlmostEqual(frequency / HAND_CROSSOVER, 1, places=9)
        self.assertAlmostEqual(degrees, 45, places=6)

    def test_four_times_the_gain(self):
        # (1 + x^2) / x^4 = 1/8 gives x^2 = 4 + sqrt(24) and atan(x) of margin
        x = math.sqrt(4 + math.sqrt(24))
        frequency, degrees = loopgain.margin(4 * HAND_CURRENT, R, C1, 0.0, KVCO, RATIO, 0.0)
        self.assertAlmostEqual(frequency / (x * HAND_CROSSOVER), 1, places=9)
        self.assertAlmostEqual(degrees, math.degrees(math.atan(x)), places=6)

    def test_delay_alone_costs_its_angle(self):
        # R = 1 kOhm puts the crossover at 2.6526 MHz; 10 ns of delay then
        # costs 360 x 2.6526 MHz x 10 ns = 9.549 degrees and moves nothing else
        current = RATIO * C1 / (math.sqrt(2) * (1e3 * C1) ** 2 * KVCO)
        without = loopgain.margin(current, 1e3, C1, 0.0, KVCO, RATIO, 0.0)
        delayed = loopgain.margin(current, 1e3, C1, 0.0, KVCO, RATIO, 10e-9)
        self.assertAlmostEqual(delayed[0], without[0], delta=1e-6 * without[0])
        self.assertAlmostEqual(without[1] - delayed[1], 360 / (2 * math.pi * 1e3 * C1) * 10e-9, places=6)
        self.assertAlmostEqual(without[1] - delayed[1], 9.5493, places=3)

    def test_design_point(self):
        # the plan's loop: about 1 MHz and 66 degrees narrow, 4 MHz and 55 degrees wide
        narrow = loopgain.margin(20e-6, 10e3, 60e-12, 1.5e-12, 330e6, 10, 10e-9)
        wide = loopgain.margin(320e-6, 2.5e3, 60e-12, 1.5e-12, 330e6, 10, 10e-9)
        self.assertAlmostEqual(narrow[0] / 1e6, 1.0, delta=0.1)
        self.assertAlmostEqual(narrow[1], 66, delta=1.5)
        self.assertAlmostEqual(wide[0] / 1e6, 4.0, delta=0.4)
        self.assertAlmostEqual(wide[1], 55, delta=1.5)

    def test_shunt_capacitor_takes_phase(self):
        with_c2 = loopgain.margin(HAND_CURRENT, R, C1, 1.5e-12, KVCO, RATIO, 0.0)
        self.assertLess(with_c2[1], 45)

    def test_bad_loops_fail(self):
        for args in ((-1e-6, R, C1, 0.0, KVCO, RATIO, 0.0), (HAND_CURRENT, R, C1, 0.0, KVCO, 0, 0.0),
                     (HAND_CURRENT, R, C1, -1e-12, KVCO, RATIO, 0.0), (HAND_CURRENT, R, C1, 0.0, math.nan, RATIO, 0.0),
                     (HAND_CURRENT, R, C1, 0.0, KVCO, RATIO, -1e-9), ("20u", R, C1, 0.0, KVCO, RATIO, 0.0)):
            with self.subTest(args=args), self.assertRaises(ValueError):
                loopgain.margin(*args)


class Transfer(unittest.TestCase):

    def test_closed_loop_limits(self):
        low, high = 1e3, 1e9
        through, error = loopgain.closed_loop(np.array([low, high]), 20e-6, 10e3, 60e-12, 1.5e-12, 330e6, 10, 10e-9)
        self.assertAlmostEqual(abs(through[0]), 1, places=4)
        self.assertLess(abs(error[0]), 1e-3)
        self.assertLess(abs(through[1]), 1e-3)
        self.assertAlmostEqual(abs(error[1]), 1, places=3)
        np.testing.assert_allclose(through + error, 1, atol=1e-12)

    def test_impedance_ends(self):
        self.assertAlmostEqual(abs(loopgain.impedance(1e12, R, C1, 1.5e-12)) * 2 * math.pi * 1e12 * 1.5e-12, 1, places=3)
        z = loopgain.impedance(1e3, R, C1, 0.0)
        self.assertAlmostEqual(z.real, R, places=6)


class Ratio(unittest.TestCase):

    def test_nominal_is_one(self):
        self.assertAlmostEqual(loopgain.gain_ratio(20e-6, 10e3, 330e6, 10, loopgain.NOMINAL_NARROW), 1, places=12)
        self.assertAlmostEqual(loopgain.gain_ratio(320e-6, 2.5e3, 330e6, 10, loopgain.NOMINAL_WIDE), 1, places=12)
        self.assertAlmostEqual(loopgain.gain_ratio(20e-6, 10e3, 330e6, 8, loopgain.NOMINAL_NARROW), 1.25, places=12)

    def test_worst_in_both_orders(self):
        cases = {8: (1.1e6, 62.0), 12: (0.9e6, 58.5)}
        self.assertEqual(loopgain.worst(cases)[0], 12)
        self.assertEqual(loopgain.worst(dict(reversed(list(cases.items()))))[0], 12)
        self.assertEqual(loopgain.worst({8: (1e6, 50.0), 12: (1e6, 51.0)})[0], 8)
        with self.assertRaises(ValueError):
            loopgain.worst({})


if __name__ == "__main__":
    unittest.main()
