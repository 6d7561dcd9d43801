# ==============================================================================
#  test_fit.py              oscillator tuning curve fit
# ==============================================================================

import unittest

import numpy as np

from spora import fit

MHZ = 1e6
CONCAVE = (200 * MHZ, 1000 * MHZ, -500 * MHZ)
CONVEX = (490 * MHZ, -600 * MHZ, 1000 * MHZ)


def curve(coeffs, vctrl):
    return coeffs[0] + coeffs[1] * vctrl + coeffs[2] * vctrl ** 2


class Quadratic(unittest.TestCase):

    def test_exact(self):
        for vctrl in ([0.35, 0.6, 0.85], [0.35, 0.45, 0.6, 0.7, 0.85]):
            with self.subTest(points=len(vctrl)):
                points = [(v, curve(CONCAVE, v)) for v in vctrl]
                np.testing.assert_allclose(fit.quadratic(points), CONCAVE, rtol=1e-9)

    def test_least_squares(self):
        # degree-4 pattern, orthogonal to 1, v and v^2 on five even steps
        vctrl = np.linspace(0.35, 0.85, 5)
        frequency = curve(CONCAVE, vctrl) + np.array([1, -4, 6, -4, 1]) * MHZ
        np.testing.assert_allclose(fit.quadratic(np.column_stack((vctrl, frequency))), CONCAVE, rtol=1e-9)

    def test_bad_input(self):
        for points in ([(0.35, 400e6), (0.6, 500e6)],
                       [(0.35, 400e6), (0.35, 410e6), (0.6, 500e6)],
                       [(0.35, 400e6), (0.6, "fast"), (0.85, 600e6)],
                       [(0.35, 400e6, 1.0), (0.6, 500e6, 1.0), (0.85, 600e6, 1.0)],
                       [(0.35, 400e6), (0.6, np.nan), (0.85, 600e6)]):
            with self.subTest(points=points), self.assertRaises(ValueError):
                fit.quadratic(points)


class Solve(unittest.TestCase):

    def test_root_in_both_orders(self):
        self.assertAlmostEqual(fit.solve(CONCAVE, 500 * MHZ, 0.35, 0.85), 1 - np.sqrt(0.4), places=12)
        self.assertAlmostEqual(fit.solve(CONVEX, 500 * MHZ, 0.35, 0.85), 0.3 + np.sqrt(0.1), places=12)

    def test_linear(self):
        self.assertAlmostEqual(fit.solve((100 * MHZ, 800 * MHZ, 0.0), 500 * MHZ, 0.35, 0.85), 0.5, places=12)
        self.assertAlmostEqual(fit.solve((100 * MHZ, 800 * MHZ, 1e-3), 500 * MHZ, 0.35, 0.85), 0.5, places=12)

    def test_unreachable(self):
        with self.assertRaisesRegex(ValueError, "not reached"):
            fit.solve(CONCAVE, 900 * MHZ, 0.35, 0.85)
        with self.assertRaisesRegex(ValueError, "not reached"):
            fit.solve(CONCAVE, 300 * MHZ, 0.35, 0.85)
        with self.assertRaisesRegex(ValueError, "reached twice"):
            fit.solve((760 * MHZ, -1200 * MHZ, 1000 * MHZ), 420 * MHZ, 0.35, 0.85)
        with self.assertRaisesRegex(ValueError, "empty"):
            fit.solve(CONCAVE, 500 * MHZ, 0.85, 0.35)
        with self.assertRaisesRegex(ValueError, "three finite numbers"):
            fit.solve(CONCAVE[:2], 500 * MHZ, 0.35, 0.85)


class Gain(unittest.TestCase):

    def test_gain(self):
        self.assertAlmostEqual(fit.gain(CONCAVE, 0.5), 500 * MHZ, delta=1e-3)
        self.assertAlmostEqual(fit.gain(CONVEX, 0.2), -200 * MHZ, delta=1e-3)
        np.testing.assert_allclose(fit.gain(CONCAVE, np.array([0.35, 0.85])), [650 * MHZ, 150 * MHZ])

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            fit.gain(CONCAVE, np.nan)
        with self.assertRaises(ValueError):
            fit.gain((1.0, 2.0, "steep"), 0.5)


class Residual(unittest.TestCase):

    def test_evaluate(self):
        self.assertAlmostEqual(fit.evaluate(CONCAVE, 0.6), curve(CONCAVE, 0.6))
        np.testing.assert_allclose(fit.evaluate(CONVEX, np.array([0.35, 0.85])),
                                   [curve(CONVEX, 0.35), curve(CONVEX, 0.85)])

    def test_worst_point_in_either_order(self):
        vctrl = np.linspace(0.35, 0.85, 5)
        for pattern in ([1, -4, 6, -4, 1], [6, -4, 1, -4, 1]):
            with self.subTest(pattern=pattern):
                frequency = curve(CONCAVE, vctrl) + np.array(pattern) * MHZ
                points = np.column_stack((vctrl, frequency))
                coeffs = fit.quadratic(points)
                expected = np.max(np.abs(frequency - curve(coeffs, vctrl)))
                self.assertAlmostEqual(fit.residual(coeffs, points) / MHZ, expected / MHZ, places=6)
                self.assertGreater(fit.residual(coeffs, points), 0.5 * MHZ)

    def test_exact_points_leave_none(self):
        points = [(v, curve(CONVEX, v)) for v in (0.35, 0.5, 0.7, 0.85)]
        self.assertLess(fit.residual(fit.quadratic(points), points), 1.0)

    def test_bad_input(self):
        for points in ([], [(0.35, np.nan)], [(0.35,)]):
            with self.subTest(points=points), self.assertRaises(ValueError):
                fit.residual(CONCAVE, points)


if __name__ == "__main__":
    unittest.main()
