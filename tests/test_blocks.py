# ==============================================================================
#  test_blocks.py           block measurements behind the loop model
# ==============================================================================

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from spora import blocks, ngspice

MHZ = 1e6
VDD = 1.2


def ring_table(frequencies, steps=60):
    """A full-swing ph0 trace whose successive cycles run at the given frequencies."""
    times, values, start = [], [], 0.0
    for frequency in frequencies:
        period = 1 / frequency
        t = start + np.arange(steps) * period / steps
        times.append(t)
        values.append(VDD / 2 * (1 - np.cos(2 * np.pi * (t - start) / period)))
        start += period
    return {"time": np.concatenate(times), "v(ph0)": np.concatenate(values)}


def linear_curves(bottoms, slope=330 * MHZ):
    return {band: {"coeffs": (bottom - slope * 0.35, slope, 0.0)} for band, bottom in enumerate(bottoms)}


class RingFrequency(unittest.TestCase):

    def test_settled_ring(self):
        # start-up cycles 3 % slow, then 500 MHz
        table = ring_table([485 * MHZ] * blocks.LEAD_CYCLES + [500 * MHZ] * 6)
        frequency, reason = blocks.ring_frequency(table, VDD, 1 / (55 * 500 * MHZ))
        self.assertIsNone(reason)
        self.assertAlmostEqual(frequency / (500 * MHZ), 1, places=4)

    def test_alternating_periods_average_out(self):
        table = ring_table([480 * MHZ] * blocks.LEAD_CYCLES + [495 * MHZ, 505.1 * MHZ] * 3)
        frequency, reason = blocks.ring_frequency(table, VDD, 1 / (55 * 500 * MHZ))
        self.assertIsNone(reason)
        self.assertLess(abs(frequency / (500 * MHZ) - 1), 0.001)

    def test_drifting_ring_fails(self):
        table = ring_table([500 * MHZ] * (blocks.LEAD_CYCLES + 1) + [500 * MHZ * (1 + 0.004 * k) for k in range(1, 6)])
        with self.assertRaisesRegex(ngspice.SimulationError, "still moves"):
            blocks.ring_frequency(table, VDD, 1 / (55 * 500 * MHZ))

    def test_coarse_steps_ask_for_a_rerun(self):
        table = ring_table([500 * MHZ] * (blocks.LEAD_CYCLES + 6))
        frequency, reason = blocks.ring_frequency(table, VDD, 1 / (40 * 500 * MHZ))
        self.assertRegex(reason, "steps a cycle")
        self.assertAlmostEqual(frequency / (500 * MHZ), 1, places=4)

    def test_short_run_asks_for_a_rerun(self):
        frequency, reason = blocks.ring_frequency(ring_table([500 * MHZ] * 4), VDD, 1 / (55 * 500 * MHZ))
        self.assertRegex(reason, "only")

    def test_no_oscillation_fails(self):
        table = {"time": np.linspace(0, 20e-9, 100), "v(ph0)": np.full(100, 0.1)}
        with self.assertRaises(ngspice.SimulationError):
            blocks.ring_frequency(table, VDD, 1e-11)


class BandSearch(unittest.TestCase):

    def test_lowest_band_that_reaches(self):
        # band tops at 0.85 V: 475, 540, 605, 670 MHz; 34/32 of the targets below
        curves = linear_curves([310 * MHZ, 375 * MHZ, 440 * MHZ, 505 * MHZ])
        self.assertEqual(blocks.search_band(curves, 8, VDD), 0)     # 425 MHz
        self.assertEqual(blocks.search_band(curves, 10, VDD), 1)    # 531.25 MHz
        self.assertEqual(blocks.search_band(curves, 12, VDD), 3)    # 637.5 MHz

    def test_margin_of_the_rule(self):
        # a top 1 % above 34/32 of 500 MHz reaches, 1 % below does not
        top = 34 / 32 * 500 * MHZ
        for scale, expected in ((1.01, 0), (0.99, 1)):
            curves = linear_curves([top * scale - 330 * MHZ * 0.5, 900 * MHZ, 950 * MHZ, 990 * MHZ])
            with self.subTest(scale=scale):
                self.assertEqual(blocks.search_band(curves, 10, VDD), expected)

    def test_too_fast_and_too_slow(self):
        self.assertIsNone(blocks.search_band(linear_curves([420 * MHZ, 500, 600, 700]), 8, VDD))
        self.assertIsNone(blocks.search_band(linear_curves([200 * MHZ, 250 * MHZ, 300 * MHZ, 350 * MHZ]), 12, VDD))

    def test_lock_point(self):
        curves = linear_curves([310 * MHZ, 375 * MHZ, 440 * MHZ, 505 * MHZ])
        vctrl, kvco = blocks.lock_point(curves, 1, 10, VDD)
        self.assertAlmostEqual(vctrl, 0.35 + 125 / 330, places=9)
        self.assertAlmostEqual(kvco, 330 * MHZ, places=3)


class Pumps(unittest.TestCase):

    VCTRL = np.array([0.35, 0.6, 0.85])

    def rows(self, main=30e-6, sub=4e-6, wide=400e-6, sub_source_extra=0.0):
        # up, down, idle, up in wide mode, down in wide mode; wide is main and wide legs together
        sub_source = sub + sub_source_extra
        states = [main - sub, sub_source - main, sub_source - sub, wide - sub, sub_source - wide]
        table = []
        for code in range(blocks.SCALE_CODES):
            scale = (0.8, 0.9, 1.05, 1.2)[code]
            for value in states:
                table += [(v, scale * value) for v in self.VCTRL]
        return np.array(table)

    def test_legs_and_codes(self):
        # 26 uA net, of which the sub pump's design share is 2/25
        result = blocks.pump_table(self.rows(), self.VCTRL)
        np.testing.assert_allclose(result["main_net"][:, 1], [20.8e-6, 23.4e-6, 27.3e-6, 31.2e-6])
        np.testing.assert_allclose(result["main"][0] - result["sub"][0], 20.8e-6)
        np.testing.assert_allclose(result["sub"][3], 1.2 * 26e-6 * 2 / 25)
        np.testing.assert_allclose(result["wide"][2] - result["sub"][2], 1.05 * 396e-6)
        np.testing.assert_allclose(result["sub_imbalance"], 0, atol=1e-18)
        np.testing.assert_allclose(result["main_imbalance"], 0, atol=1e-18)

    def test_imbalance_sign(self):
        result = blocks.pump_table(self.rows(sub_source_extra=0.1e-6), self.VCTRL)
        np.testing.assert_allclose(result["sub_imbalance"][0], 0.08e-6)
        np.testing.assert_allclose(result["main_imbalance"][0], 0, atol=1e-15)
        # a main source 0.1 uA above its sink shows in the main imbalance, not in the sub's
        rows = self.rows()
        up = np.arange(self.VCTRL.size)
        rows[up, 1] += 0.1e-6
        result = blocks.pump_table(rows, self.VCTRL)
        np.testing.assert_allclose(result["main_imbalance"][0], 0.1e-6)
        np.testing.assert_allclose(result["sub_imbalance"][0], 0, atol=1e-15)

    def test_dead_leg_and_garbled_table_fail(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "main pump"):
            blocks.pump_table(self.rows(main=3e-6), self.VCTRL)
        with self.assertRaises(ngspice.SimulationError):
            blocks.pump_table(self.rows()[:-1], self.VCTRL)
        with self.assertRaises(ngspice.SimulationError):
            blocks.pump_table(self.rows(), self.VCTRL + 0.01)

    def test_interpolation_inside_the_sweep(self):
        result = blocks.pump_table(self.rows(), self.VCTRL)
        result["main"][2] = [20e-6, 30e-6, 40e-6]
        self.assertAlmostEqual(blocks.at_vctrl(result, "main", 2, 0.475), 25e-6)
        with self.assertRaises(ValueError):
            blocks.at_vctrl(result, "main", 2, 0.9)

    def test_static_offset(self):
        # sub source 0.12 uA above its sink at code 3: 0.12 uA x 19.8 ns = 2.38 fC a
        # cycle, cancelled by the feedback edge 2.38 fC / 31.14 uA = 76.3 ps early
        result = blocks.pump_table(self.rows(sub_source_extra=0.1e-6), self.VCTRL)
        offset = blocks.static_offset(result, 3, 0.6, 200e-12)
        self.assertAlmostEqual(offset, -0.12e-6 * 19.8e-9 / (36e-6 - 4.86e-6), delta=1e-15)
        self.assertLess(offset, 0)


class Filter(unittest.TestCase):

    def test_step_time_of_an_exponential(self):
        time = np.linspace(0, 2e-6, 4001)
        tau = 150e-9
        value = np.where(time < 100e-9, 0.85, 0.35 + 0.5 * np.exp(-(time - 100e-9) / tau))
        self.assertAlmostEqual(blocks.step_time(time, value, 100e-9, 2e-6, 0.85, 0.35) / tau, 1, places=3)
        rising = 1.2 - value
        self.assertAlmostEqual(blocks.step_time(time, rising, 100e-9, 2e-6, 0.35, 0.85) / tau, 1, places=3)

    def test_step_that_stops_short_fails(self):
        time = np.linspace(0, 1e-6, 101)
        value = np.full(101, 0.6)
        with self.assertRaises(ngspice.SimulationError):
            blocks.step_time(time, value, 0, 1e-6, 0.85, 0.35)


class Printed(unittest.TestCase):

    def test_last_value_of_each(self):
        log = "width_up = 3.1E-10\nnoise\nwidth_up = 3.2E-10\nthreshold_0 = 56.25\n"
        self.assertEqual(blocks.printed(log, ["width_up", "threshold_0"]), {"width_up": 3.2e-10, "threshold_0": 56.25})

    def test_missing_or_garbled_fails(self):
        for log in ("width_up = \n", "width_up = fast\n", "width_dn = 1e-10\n", "width_up = nan\n"):
            with self.subTest(log=log), self.assertRaises(ngspice.SimulationError):
                blocks.printed(log, ["width_up"])


class Parameters(unittest.TestCase):

    def values(self):
        return {name: 1e-9 * (index + 1) for index, name in enumerate(blocks.PARAMETER_NAMES)}

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.params"
            blocks.write_parameters(path, self.values(), "a title\nover two lines")
            text = path.read_text()
            self.assertTrue(text.startswith("# a title\n# over two lines\n"))
            read = blocks.read_parameters(path)
        self.assertEqual(list(read), blocks.PARAMETER_NAMES)
        for name, value in self.values().items():
            self.assertTrue(math.isclose(read[name], value, rel_tol=1e-8))

    def test_incomplete_or_unknown_names_fail(self):
        values = self.values()
        del values["t_div"]
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(ValueError):
            blocks.write_parameters(Path(folder) / "p", values, "t")
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(ValueError):
            blocks.write_parameters(Path(folder) / "p", dict(self.values(), t_late=1.0), "t")

    def test_garbled_files_fail(self):
        good = "\n".join(f"{name} 1e-9" for name in blocks.PARAMETER_NAMES)
        for text in (good.replace("t_div 1e-9", "t_div"), good.replace("t_div 1e-9", "t_div late"),
                     good + "\nt_div 2e-9", good + "\nt_late 1", good.replace("t_div 1e-9", "t_div nan"),
                     good.replace("t_div 1e-9", "")):
            with self.subTest(text=text[-20:]), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "model.params"
                path.write_text(text)
                with self.assertRaises(ValueError):
                    blocks.read_parameters(path)


class Runs(unittest.TestCase):

    DECK = """* divider {ratio}
v1 in 0 1.2
r1 in out 1k
r2 out 0 {ratio}k
.control
op
print v(out)
.endc
.end
"""

    def test_side_by_side_runs(self):
        decks = {f"run{ratio}": self.DECK.format(ratio=ratio) for ratio in (1, 3, 5)}
        with tempfile.TemporaryDirectory() as folder:
            logs = blocks.run_all(decks, folder, 2)
        self.assertEqual(sorted(logs), ["run1", "run3", "run5"])
        self.assertAlmostEqual(blocks.printed(logs["run3"], ["v(out)"])["v(out)"], 0.9)

    def test_a_failed_run_fails_all(self):
        decks = {"good": self.DECK.format(ratio=1), "bad": self.DECK.format(ratio=1).replace("r2 out 0 1k", "x2 out 0 nokit")}
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(ngspice.SimulationError):
            blocks.run_all(decks, folder, 2)


if __name__ == "__main__":
    unittest.main()
