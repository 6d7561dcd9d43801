# ==============================================================================
#  test_timing.py           time error and settling checks
# ==============================================================================

import unittest

import numpy as np

from spora import timing

NS = 1e-9


class TimeError(unittest.TestCase):

    def test_offsets(self):
        ref = 100 * NS + 20 * NS * np.arange(5)
        offsets = np.array([30e-12, -50e-12, 0.0, 2 * NS, -7 * NS])
        np.testing.assert_allclose(timing.time_error(ref, ref + offsets), offsets, rtol=0, atol=1e-20)

    def test_nearest_in_both_orders(self):
        ref = np.array([0.0, 20.0, 40.0, 60.0]) * NS
        fb = np.array([-3.0, 5.0, 15.0, 23.0, 37.0, 45.0, 60.0]) * NS
        np.testing.assert_allclose(timing.time_error(ref, fb), np.array([-3.0, 3.0, -3.0, 0.0]) * NS,
                                   rtol=0, atol=1e-20)

    def test_unpaired(self):
        ref = np.array([0.0, 20.0, 40.0]) * NS
        with self.assertRaisesRegex(ValueError, "reference edge 2 .* no feedback edge"):
            timing.time_error(ref, np.array([1.0, 21.0]) * NS)
        with self.assertRaisesRegex(ValueError, "reference edge 0 .* no feedback edge"):
            timing.time_error(ref, np.array([11.0, 21.0, 41.0]) * NS)

    def test_tie(self):
        with self.assertRaisesRegex(ValueError, "equally near"):
            timing.time_error(np.array([0.0, 20.0]) * NS, np.array([-2.0, 2.0, 21.0]) * NS)

    def test_too_few(self):
        with self.assertRaisesRegex(ValueError, "1 reference edges given"):
            timing.time_error([0.0], [0.0])
        with self.assertRaisesRegex(ValueError, "0 feedback edges given"):
            timing.time_error([0.0, 20 * NS], [])


class Settled(unittest.TestCase):

    def test_settling(self):
        values = [5.0, 3.0, 1.2, 1.05, 0.98, 1.01, 1.0]
        self.assertTrue(timing.settled(values, 0.05, 4))
        self.assertFalse(timing.settled(values, 0.05, 5))
        self.assertFalse(timing.settled(values, 0.03, 4))
        self.assertTrue(timing.settled([1.0, 1.0, 2.0, 2.0], 0.5, 4))

    def test_outlier_at_either_end(self):
        self.assertFalse(timing.settled([1.0, 1.0, 1.0, 1.2], 0.1, 4))
        self.assertFalse(timing.settled([1.2, 1.0, 1.0, 1.0], 0.1, 4))
        self.assertTrue(timing.settled([1.2, 1.0, 1.0, 1.0], 0.1, 3))

    def test_bad_input(self):
        for values, tolerance, count in (([1.0, 1.0], 0.1, 3),
                                         ([1.0, 1.0], 0.1, 1),
                                         ([1.0, 1.0], -0.1, 2),
                                         ([1.0, np.nan], 0.1, 2),
                                         ([1.0, 1.0], 0.1, 1.5)):
            with self.subTest(values=values, tolerance=tolerance, count=count):
                with self.assertRaises(ValueError):
                    timing.settled(values, tolerance, count)


class Converges(unittest.TestCase):

    def test_fall_by_the_factor(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                values = sign * np.array([40.0, 35.0, 28.0, 22.0, 19.0])
                self.assertTrue(timing.converges(values, 2))
                self.assertFalse(timing.converges(values, 2.5))

    def test_small_undershoot_after_the_fall(self):
        # the two runs at ss, 1.14 V, 125 C (ps)
        values = [43.5, 38.4, 28.2, 19.4, 13.4, 8.7, 4.7, 1.1, -1.9, -4.1, -5.3]
        self.assertTrue(timing.converges(values, 3))
        self.assertTrue(timing.converges([-v for v in values], 3))
        self.assertFalse(timing.converges(values, 10))

    def test_growth_fails(self):
        self.assertFalse(timing.converges([-40.0, -45.0, -52.0], 2))
        self.assertFalse(timing.converges([40.0, 10.0, 50.0], 2))

    def test_overshoot_fails(self):
        self.assertFalse(timing.converges([40.0, 10.0, -40.0], 2))
        self.assertFalse(timing.converges([40.0, 12.0, 3.0, -4.0, -20.0], 3))
        self.assertFalse(timing.converges([40.0, -5.0, 3.0], 2))
        self.assertFalse(timing.converges([-40.0, 10.0, -3.0], 2))

    def test_bad_input(self):
        for values, factor in (([40.0], 2), ([0.0, 1.0], 2), ([40.0, np.nan], 2), ([40.0, 10.0], 1),
                               ([40.0, 10.0], np.inf), ([[40.0, 10.0]], 2)):
            with self.subTest(values=values, factor=factor):
                with self.assertRaises(ValueError):
                    timing.converges(values, factor)


class StepDifference(unittest.TestCase):

    def test_largest_cycle_in_either_order(self):
        step = 200e-12
        measured = np.array([200.0, 150.0, 90.0, 40.0, 10.0]) * 1e-12
        for worst in (1, 3):
            with self.subTest(worst=worst):
                modelled = measured.copy()
                modelled[worst] += 30e-12
                modelled[4 - worst] -= 10e-12
                self.assertAlmostEqual(timing.step_difference(measured, modelled, step), 0.15)
                self.assertAlmostEqual(timing.step_difference(measured, modelled, -step), 0.15)

    def test_longer_model_is_cut(self):
        measured = np.array([200.0, 100.0, 50.0]) * 1e-12
        modelled = np.array([200.0, 110.0, 50.0, 900.0]) * 1e-12
        self.assertAlmostEqual(timing.step_difference(measured, modelled, 200e-12), 0.05)

    def test_bad_input(self):
        good = np.array([200.0, 100.0]) * 1e-12
        for measured, modelled, step in ((good, good[:1], 2e-10), (good, good, 0.0), (good[:1], good, 2e-10),
                                         (good, np.array([np.nan, 1e-10]), 2e-10), (good, good, np.nan)):
            with self.subTest(measured=measured, modelled=modelled, step=step):
                with self.assertRaises(ValueError):
                    timing.step_difference(measured, modelled, step)


if __name__ == "__main__":
    unittest.main()
