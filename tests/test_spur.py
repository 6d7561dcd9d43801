# ==============================================================================
#  test_spur.py             reference spur and mean time error
# ==============================================================================

import unittest

import numpy as np

from spora import spur

REFERENCE = 50e6


def clock(ratio, periods, spur_dbc, phase=0.0, start=3e-9, ppm=0.0):
    """Edge times of a clock at ratio x 50 MHz, phase modulated at 50 MHz."""
    period = (1 + ppm * 1e-6) / (ratio * REFERENCE)
    ideal = start + period * np.arange(ratio * periods)
    amplitude = 10 ** (spur_dbc / 20) * period / np.pi
    return ideal + amplitude * np.sin(2 * np.pi * REFERENCE * ideal + phase)


class ReferenceSpur(unittest.TestCase):

    def test_known_spurs(self):
        for ratio, periods, level, phase, ppm in ((10, 10, -40.0, 0.0, 0.0),
                                                  (10, 10, -60.0, 1.0, 20.0),
                                                  (12, 8, -33.0, 2.5, -50.0),
                                                  (8, 10, -50.0, 4.0, 0.0)):
            with self.subTest(ratio=ratio, level=level):
                edges = clock(ratio, periods, level, phase, ppm=ppm)
                self.assertAlmostEqual(spur.reference_spur(edges, REFERENCE), level, delta=0.1)

    def test_two_periods(self):
        for phase in np.linspace(0.0, np.pi, 7):
            with self.subTest(phase=phase):
                edges = clock(10, 2, -40.0, phase)
                self.assertAlmostEqual(spur.reference_spur(edges, REFERENCE), -40.0, delta=0.1)

    def test_harmonic_ignored(self):
        edges = clock(10, 10, -40.0)
        period = 1 / (10 * REFERENCE)
        harmonic = 3 * 10 ** (-40 / 20) * period / np.pi
        edges = edges + harmonic * np.cos(4 * np.pi * REFERENCE * edges)
        self.assertAlmostEqual(spur.reference_spur(edges, REFERENCE), -40.0, delta=0.1)

    def test_given_error(self):
        edges = clock(10, 10, -70.0)
        error = spur.edge_time_error(clock(10, 10, -45.0))
        self.assertAlmostEqual(spur.reference_spur(edges, REFERENCE, error), -45.0, delta=0.1)

    def test_bad_input(self):
        edges = clock(10, 10, -40.0)
        with self.assertRaisesRegex(ValueError, "not a whole number"):
            spur.reference_spur(edges[:-5], REFERENCE)
        with self.assertRaisesRegex(ValueError, "not a whole number"):
            spur.reference_spur(np.append(edges, edges[-1] + 2e-9), REFERENCE)
        with self.assertRaisesRegex(ValueError, "4 clock edges given"):
            spur.reference_spur(edges[:4], REFERENCE)
        with self.assertRaisesRegex(ValueError, "one for each edge"):
            spur.reference_spur(edges, REFERENCE, np.zeros(edges.size - 1))
        with self.assertRaisesRegex(ValueError, "positive"):
            spur.reference_spur(edges, 0.0)
        with self.assertRaisesRegex(ValueError, "do not increase"):
            spur.reference_spur(edges[::-1], REFERENCE)


class IdealClock(unittest.TestCase):

    def test_fit(self):
        edges = 3e-9 + 2e-9 * np.arange(20)
        start, period = spur.ideal_clock(edges)
        self.assertAlmostEqual(start / 3e-9, 1.0, places=12)
        self.assertAlmostEqual(period / 2e-9, 1.0, places=12)

    def test_error(self):
        edges = 3e-9 + 2e-9 * np.arange(9)
        bump = np.array([0, 0, 0, 0, 4, 0, 0, 0, 0]) * 1e-12
        error = spur.edge_time_error(edges + bump)
        np.testing.assert_allclose(error, bump - 4e-12 / 9, rtol=0, atol=1e-21)


class MeanTimeError(unittest.TestCase):

    def test_mean(self):
        mean = spur.mean_time_error([[1e-12, 2e-12, 3e-12], [3e-12, 2e-12, -1e-12]])
        np.testing.assert_allclose(mean, [2e-12, 2e-12, 1e-12], rtol=0, atol=1e-24)

    def test_offsets_cancel(self):
        common = clock(10, 10, -40.0, 0.4)
        period = 1 / (10 * REFERENCE)
        offset = 0.5 * 10 ** (-40 / 20) * period / np.pi * np.sin(2 * np.pi * REFERENCE * common + 0.4)
        early, late = common + offset, common - offset
        for edges in (early, late):
            self.assertGreater(abs(spur.reference_spur(edges, REFERENCE) + 40.0), 3.0)

        mean = spur.mean_time_error([spur.edge_time_error(early), spur.edge_time_error(late)])
        self.assertAlmostEqual(spur.reference_spur(early, REFERENCE, mean), -40.0, delta=0.1)

    def test_bad_input(self):
        with self.assertRaisesRegex(ValueError, "edge count"):
            spur.mean_time_error([[0.0, 1.0, 2.0], [0.0, 1.0]])
        with self.assertRaisesRegex(ValueError, "1 runs given"):
            spur.mean_time_error([[0.0, 1.0]])
        with self.assertRaisesRegex(ValueError, "finite"):
            spur.mean_time_error([[0.0, np.nan], [0.0, 1.0]])


if __name__ == "__main__":
    unittest.main()
