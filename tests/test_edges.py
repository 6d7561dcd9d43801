# ==============================================================================
#  test_edges.py            crossings, edge counts and periods
# ==============================================================================

import unittest
from pathlib import Path

import numpy as np

from spora import edges, waves

CASES = Path(__file__).resolve().parent / "cases"


def sawtooth(time):
    """Rises 0 to 1 V in 0.8 ns, falls back in 0.2 ns, 1 ns period."""
    corners = np.arange(0.0, 4.01e-9, 1e-9)
    vertex_time = np.sort(np.concatenate((corners, corners[:-1] + 0.8e-9)))
    vertex_value = np.tile([0.0, 1.0], corners.size)[:vertex_time.size]
    return np.interp(time, vertex_time, vertex_value)


class Crossings(unittest.TestCase):

    def setUp(self):
        self.time = 3e-12 + 10e-12 * np.arange(300)
        self.value = sawtooth(self.time)

    def test_rise_and_fall(self):
        rise = edges.crossings(self.time, self.value, 0.25, "rise")
        fall = edges.crossings(self.time, self.value, 0.25, "fall")
        np.testing.assert_allclose(rise, [0.2e-9, 1.2e-9, 2.2e-9], rtol=0, atol=1e-18)
        np.testing.assert_allclose(fall, [0.95e-9, 1.95e-9, 2.95e-9], rtol=0, atol=1e-18)

    def test_sample_on_level(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        value = [0.0, 0.5, 1.0, 0.5, 0.0]
        np.testing.assert_array_equal(edges.crossings(time, value, 0.5, "rise"), [1.0])
        np.testing.assert_array_equal(edges.crossings(time, value, 0.5, "fall"), [3.0])

    def test_real_file(self):
        table = waves.read_table(CASES / "wrdata_rc.txt", ["v(in)"])
        rise = edges.crossings(table["time"], table["v(in)"], 0.6, "rise")
        fall = edges.crossings(table["time"], table["v(in)"], 0.6, "fall")
        np.testing.assert_allclose(rise, [1.04e-9, 11.04e-9], rtol=0, atol=1e-15)
        np.testing.assert_allclose(fall, [5.12e-9], rtol=0, atol=1e-15)

    def test_too_few(self):
        with self.assertRaisesRegex(ValueError, "3 rise crossings"):
            edges.crossings(self.time, self.value, 0.25, "rise", minimum=4)
        with self.assertRaisesRegex(ValueError, "0 fall crossings"):
            edges.crossings(self.time, self.value, 1.5, "fall")

    def test_bad_input(self):
        with self.assertRaisesRegex(ValueError, "direction"):
            edges.crossings(self.time, self.value, 0.25, "up")
        with self.assertRaisesRegex(ValueError, "does not increase"):
            edges.crossings(self.time[::-1], self.value, 0.25, "rise")
        with self.assertRaisesRegex(ValueError, "shape"):
            edges.crossings(self.time, self.value[:-1], 0.25, "rise")


class Counts(unittest.TestCase):

    def test_counts(self):
        clock = np.arange(0.5, 40.0)
        np.testing.assert_array_equal(edges.counts_between(clock, [0.0, 8.0, 18.0, 30.0]), [8, 10, 12])

    def test_interval_closed_at_start(self):
        counts = edges.counts_between([0.0, 1.0, 2.0, 8.0], [0.0, 2.0, 8.0, 9.0])
        np.testing.assert_array_equal(counts, [2, 1, 1])

    def test_bad_input(self):
        with self.assertRaisesRegex(ValueError, "1 frame edges given"):
            edges.counts_between([0.0, 1.0], [0.0])
        with self.assertRaisesRegex(ValueError, "do not increase"):
            edges.counts_between([0.0, 2.0, 1.0], [0.0, 3.0])


class Periods(unittest.TestCase):

    def test_periods(self):
        np.testing.assert_array_equal(edges.periods([0.0, 1.0, 3.0, 6.0]), [1.0, 2.0, 3.0])

    def test_bad_input(self):
        with self.assertRaisesRegex(ValueError, "1 edges given"):
            edges.periods([1.0])
        with self.assertRaisesRegex(ValueError, "do not increase"):
            edges.periods([0.0, 2.0, 2.0])
        with self.assertRaisesRegex(ValueError, "not finite"):
            edges.periods([0.0, np.nan, 2.0])


if __name__ == "__main__":
    unittest.main()
