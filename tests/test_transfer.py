# ==============================================================================
#  test_transfer.py         pump transfer fit with known answers
# ==============================================================================

import math
import unittest

import numpy as np

from spora import transfer

PS = 1e-12
FC = 1e-15
GAIN = 13.5e-6
LOCK = 6 * PS
SKEW = -9 * PS


def record(charge, skew=SKEW, drift=0.0):
    """A record whose points sit at their nominal error plus skew, every cycle giving charge(error)."""
    nominals = np.array(transfer.plan())
    errors = nominals + skew
    charges = np.array([charge(error) for error in errors])
    own = np.zeros(nominals.size)
    for index in range(len(transfer.PLAN_PS)):
        first = transfer.LEAD_CYCLES + index * transfer.CYCLES
        own[first:first + transfer.CYCLES] = np.arange(transfer.CYCLES)
    return transfer.points(nominals, errors, charges + drift * own)


def linear(error):
    return GAIN * (error - LOCK)


def stepped(error):
    return linear(error) + (1 * FC if error >= 40 * PS else 0.0)


def dead(error):
    return GAIN * math.copysign(max(abs(error) - 30 * PS, 0.0), error)


class Linear(unittest.TestCase):

    def test_slope_and_lock_come_back_exactly(self):
        fitted = transfer.small_signal(record(linear))
        self.assertAlmostEqual(fitted.gain / GAIN, 1, places=10)
        self.assertAlmostEqual(fitted.lock / PS, LOCK / PS, places=6)
        self.assertLess(fitted.residual, 1e-9)
        transfer.check(fitted)

    def test_no_excess_and_no_hidden_gain(self):
        points = record(linear)
        fitted = transfer.small_signal(points)
        for row in transfer.excess(points, fitted):
            self.assertLess(abs(row[3]), 1e-24)
        self.assertTrue(all(abs(value) < 1e-18 for value in transfer.table(points, fitted).values()))
        self.assertAlmostEqual(transfer.all_points_gain(points) / GAIN, 1, places=10)

    def test_sign_of_the_error_kept(self):
        fitted = transfer.small_signal(record(lambda error: -linear(error)))
        self.assertLess(fitted.gain, 0)
        with self.assertRaisesRegex(ValueError, "no small-signal gain"):
            transfer.check(fitted)


class Hidden(unittest.TestCase):

    def test_step_at_50_ps_shows_in_the_table(self):
        points = record(stepped)
        fitted = transfer.small_signal(points)
        self.assertAlmostEqual(fitted.gain / GAIN, 1, places=10)
        table = transfer.table(points, fitted)
        for nominal in (50, 100, 200):
            self.assertAlmostEqual(table[nominal] / (1 * FC / GAIN), 1, places=6)
        for nominal in (-200, -100, -50):
            self.assertAlmostEqual(table[nominal] / PS, 0, places=6)

        # a line through every point would call it a gain about a quarter higher
        self.assertGreater(transfer.all_points_gain(points) / GAIN, 1.2)

    def test_dead_zone_leaves_no_gain(self):
        points = record(dead, skew=0.0)
        fitted = transfer.small_signal(points)
        self.assertAlmostEqual(fitted.gain / GAIN, 0, places=10)
        with self.assertRaisesRegex(ValueError, "no small-signal gain"):
            transfer.check(fitted)

        # a line through every point would pass it at about 0.8 of the gain
        self.assertAlmostEqual(transfer.all_points_gain(points) / GAIN, 0.794, places=3)

    def test_kink_at_the_lock_point_shows_in_the_residual(self):
        def kinked(error):
            return GAIN * (error - SKEW) * (1.4 if error > SKEW else 0.6)
        # gains of 0.6 and 1.4 on either side of the middle point: the line takes their mean and
        # misses the middle point by 16/3 ps of charge against 20 ps
        fitted = transfer.small_signal(record(kinked))
        self.assertAlmostEqual(fitted.gain / GAIN, 1, places=10)
        self.assertAlmostEqual(fitted.residual, 16 / 3 / 20, places=9)

    def test_lock_outside_the_small_signal_points_fails(self):
        fitted = transfer.small_signal(record(lambda error: GAIN * (error - 45 * PS)))
        self.assertAlmostEqual(fitted.lock / PS, 45, places=6)
        with self.assertRaisesRegex(ValueError, "outside the small-signal points"):
            transfer.check(fitted)


class Sides(unittest.TestCase):

    def test_unequal_sides_in_both_orders(self):
        def positive(error):
            return linear(error) + (2 * FC if error > 60 * PS else 0.5 * FC if error < -60 * PS else 0.0)

        def negative(error):
            return linear(error) - (2 * FC if error < -60 * PS else 0.5 * FC if error > 60 * PS else 0.0)

        for charge, high, low in ((positive, 2.0, 0.5), (negative, -0.5, -2.0)):
            with self.subTest(charge=charge.__name__):
                points = record(charge)
                fitted = transfer.small_signal(points)
                self.assertAlmostEqual(fitted.gain / GAIN, 1, places=10)
                rows = {round(row[0] / PS): row[3] / FC for row in transfer.excess(points, fitted)}
                self.assertAlmostEqual(rows[200], high, places=6)
                self.assertAlmostEqual(rows[100], high, places=6)
                self.assertAlmostEqual(rows[-200], low, places=6)
                self.assertAlmostEqual(rows[50], 0, places=6)

    def test_residual_is_the_worst_point_in_either_order(self):
        for sign in (1, -1):
            def bent(error, sign=sign):
                bump = 0.2 * GAIN * 20 * PS if abs(error - (sign * 20 * PS + SKEW)) < 1e-15 else 0.0
                return linear(error) + bump
            with self.subTest(sign=sign):
                fitted = transfer.small_signal(record(bent))
                # Half of a bump at an end point goes into the slope and a third into the offset,
                # so the middle point is missed by a third of it, against a gain 10 % off.
                self.assertAlmostEqual(fitted.residual, 0.2 / 3 / (1 + sign * 0.1), places=9)


class Settling(unittest.TestCase):

    def test_steady_charges_settle(self):
        points = record(linear)
        self.assertEqual(transfer.unsettled(points, GAIN), [])

    def test_drift_fails_every_point(self):
        # 0.6 ps of error a cycle at the gain, 2.4 ps over the last five cycles
        points = record(linear, drift=0.6 * PS * GAIN)
        self.assertEqual(sorted(transfer.unsettled(points, GAIN)), sorted(transfer.PLAN_PS))
        drift, scatter, limit = transfer.settling(points[0], GAIN)
        self.assertAlmostEqual(drift / PS, 2.4, places=6)
        self.assertAlmostEqual(scatter / PS, 1.2, places=6)

    def test_large_points_take_a_share(self):
        # 0.3 ps a cycle passes only at 200 ps, where 1 % of the error is 2 ps
        points = record(linear, drift=0.3 * PS * GAIN)
        self.assertEqual(sorted(transfer.unsettled(points, GAIN)), [-100, -50, -20, 0, 20, 50, 100])


class Charges(unittest.TestCase):

    def test_windows_of_a_known_current(self):
        # 1 uA steady and pulses of 10 uA on a 1 ps grid, which the trapezoid rule takes exactly
        period = 20e-9
        edges = 10e-9 + period * np.arange(4)
        time = np.arange(100001) * PS
        widths = np.array([100, 200, 0, 50]) * PS
        current = np.full(time.size, 1e-6)
        for edge, width in zip(edges, widths):
            first = round(edge / PS)
            current[first:first + round(width / PS)] += 10e-6
        charges = transfer.cycle_charges(time, current, edges, period)
        expected = 1e-6 * period + 10e-6 * widths
        np.testing.assert_allclose(charges, expected, rtol=0, atol=1e-4 * FC)
        self.assertAlmostEqual(charges.sum() / (1e-6 * 4 * period + 10e-6 * widths.sum()), 1, places=4)

    def test_windows_outside_the_record_fail(self):
        time = np.linspace(0, 50e-9, 101)
        with self.assertRaises(ValueError):
            transfer.cycle_charges(time, np.zeros(101), [2e-9], 20e-9)
        with self.assertRaises(ValueError):
            transfer.cycle_charges(time, np.zeros(101), [40e-9], 20e-9)


class Garbled(unittest.TestCase):

    def test_missing_point_fails(self):
        points = [point for point in record(linear) if round(point.nominal / PS) != 20]
        with self.assertRaisesRegex(ValueError, "no point at 20 ps"):
            transfer.small_signal(points)
        points = [point for point in record(linear) if round(point.nominal / PS) != -100]
        with self.assertRaisesRegex(ValueError, "no point at -100 ps"):
            transfer.excess(points, transfer.small_signal(points))

    def test_garbled_point_fails(self):
        points = record(linear)
        for broken in (points[4]._replace(charge=math.nan), points[4]._replace(error=None)):
            with self.subTest(broken=broken[:3]), self.assertRaises(ValueError):
                transfer.small_signal(points[:4] + [broken] + points[5:])
        with self.assertRaisesRegex(ValueError, "two points"):
            transfer.small_signal(points + [points[4]])

    def test_short_or_reordered_cycles_fail(self):
        nominals = np.array(transfer.plan())
        charges = np.zeros(nominals.size)
        with self.assertRaises(ValueError):
            transfer.points(nominals[:-1], nominals[:-1], charges[:-1])
        with self.assertRaises(ValueError):
            transfer.points(nominals[::-1], nominals, charges)
        with self.assertRaises(ValueError):
            transfer.points(nominals, nominals, np.where(np.arange(nominals.size) == 7, np.inf, charges))


class DirectCurrent(unittest.TestCase):

    RAILS = {"main_source": 10.7e-6, "main_sink": 10.9e-6, "sub_source": 0.79e-6, "sub_sink": 0.81e-6}

    def test_known_point(self):
        errors = transfer.dc_errors(self.RAILS, 9.89e-6 * 1.02, -10.11e-6 * 0.97)
        self.assertAlmostEqual(errors["up"], 0.02, places=9)
        self.assertAlmostEqual(errors["down"], -0.03, places=9)

    def test_dead_sub_pump_in_the_net_current_shows(self):
        # the rails see the sub pump, the net current does not
        errors = transfer.dc_errors(self.RAILS, 10.7e-6, -10.9e-6)
        self.assertGreater(errors["up"], 0.08)
        self.assertGreater(errors["down"], 0.07)

    def test_worst_in_both_orders(self):
        self.assertEqual(transfer.worst({"up": 0.01, "down": -0.025}), ("down", -0.025))
        self.assertEqual(transfer.worst({"down": -0.025, "up": 0.01}), ("down", -0.025))
        self.assertEqual(transfer.worst({"down": 0.004, "up": -0.031}), ("up", -0.031))
        with self.assertRaises(ValueError):
            transfer.worst({})

    def test_missing_or_garbled_rails_fail(self):
        for rails in ({key: value for key, value in self.RAILS.items() if key != "sub_sink"},
                      dict(self.RAILS, sub_source=-0.79e-6), dict(self.RAILS, main_sink=math.nan),
                      dict(self.RAILS, sub_sink=11e-6)):
            with self.subTest(rails=rails), self.assertRaises(ValueError):
                transfer.dc_errors(rails, 9.89e-6, -10.11e-6)
        with self.assertRaises(ValueError):
            transfer.dc_errors(self.RAILS, "9.89u", -10.11e-6)


if __name__ == "__main__":
    unittest.main()
