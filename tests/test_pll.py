# ==============================================================================
#  test_pll.py              deck pieces and edge measures of the loop benches
# ==============================================================================

import re
import unittest
from pathlib import Path

import numpy as np

from spora import pll

NS = 1e-9
PS = 1e-12
VDD = 1.2
CORNER = {"header": Path("/corner/header.spice"), "netlist": Path("/corner/cells.spice"), "vdd": VDD}


def square(period, rise_at, duty=0.5, stop=40 * NS, step=1 * PS, low=0.0, high=VDD):
    """A clock sampled every step, rising at rise_at + k period, with 20 ps linear edges."""
    time = np.arange(0, stop, step)
    phase = np.mod(time - rise_at, period)
    edge = 20 * PS
    level = np.clip(phase / edge, 0, 1) - np.clip((phase - duty * period) / edge, 0, 1)
    return {"time": time, "v(ph0)": low + (high - low) * level}


class Edges(unittest.TestCase):

    def test_rising_and_falling_are_distinct(self):
        table = square(2 * NS, 0.5 * NS, duty=0.3)
        rises = pll.rising(table, "v(ph0)", VDD)
        falls = pll.falling(table, "v(ph0)", VDD)
        np.testing.assert_allclose(rises[:3] / NS, [0.51, 2.51, 4.51], atol=1e-3)
        np.testing.assert_allclose(falls[:3] / NS, [1.11, 3.11, 5.11], atol=1e-3)

    def test_frequency(self):
        for period in (2 * NS, 1.6 * NS):
            with self.subTest(period=period):
                table = square(period, 0.3 * NS, stop=9 * NS)
                self.assertAlmostEqual(pll.frequency(table, "v(ph0)", VDD, 0) * period, 1.0, places=6)

    def test_frequency_after_start(self):
        table = square(2 * NS, 0.3 * NS)
        table["v(ph0)"][table["time"] < 10 * NS] = 0.0
        self.assertAlmostEqual(pll.frequency(table, "v(ph0)", VDD, 10 * NS) * 2 * NS, 1.0, places=6)
        with self.assertRaisesRegex(ValueError, "three or more"):
            pll.frequency(table, "v(ph0)", VDD, 36 * NS)

    def test_fitted_frequency(self):
        for period in (2 * NS, 1.6 * NS):
            with self.subTest(period=period):
                table = square(period, 0.3 * NS, stop=21 * NS)
                self.assertAlmostEqual(pll.fitted_frequency(table, "v(ph0)", VDD, 0) * period, 1.0, places=6)
        table = square(2 * NS, 0.3 * NS)
        table["v(ph0)"][:] = 0.0
        with self.assertRaises(ValueError):
            pll.fitted_frequency(table, "v(ph0)", VDD, 0)

    def test_frequency_of_a_low_swing_node_fails(self):
        table = square(2 * NS, 0.3 * NS, high=0.5)
        with self.assertRaises(ValueError):
            pll.frequency(table, "v(ph0)", VDD, 0)

    def test_divider_delay(self):
        table = square(2 * NS, 0.3 * NS)
        divided = square(20 * NS, 2.3 * NS + 250 * PS, duty=0.5)
        table["v(fb)"] = divided["v(ph0)"]
        self.assertAlmostEqual(pll.divider_delay(table, VDD, 0) / PS, 250, places=3)

    def test_divider_delay_needs_a_clock_edge_before(self):
        table = square(2 * NS, 0.3 * NS, stop=15 * NS)
        table["v(ph0)"][table["time"] < 5 * NS] = 0.0
        table["v(fb)"] = square(20 * NS, 2 * NS, stop=15 * NS)["v(ph0)"]
        with self.assertRaisesRegex(ValueError, "no rising edge"):
            pll.divider_delay(table, VDD, 0)


class Codes(unittest.TestCase):

    def test_divider_bits(self):
        expected = {8: (0, 0, 0), 9: (0, 0, 1), 10: (0, 1, 0), 11: (0, 1, 1), 12: (1, 0, 0), 15: (1, 1, 1)}
        for ratio, bits in expected.items():
            with self.subTest(ratio=ratio):
                self.assertEqual(pll.divider_bits(ratio), bits)

    def test_divider_range(self):
        for ratio in (7, 16, 10.5, "10"):
            with self.subTest(ratio=ratio):
                with self.assertRaises((ValueError, TypeError)):
                    pll.divider_bits(ratio)

    def test_pump_scale(self):
        expected = {8: (0, 0), 9: (0, 1), 10: (1, 0), 11: (1, 0), 12: (1, 1)}
        for ratio, bits in expected.items():
            with self.subTest(ratio=ratio):
                self.assertEqual(pll.pump_scale(ratio), bits)

    def test_window_and_step(self):
        self.assertEqual(pll.window(1.14), (0.35, 1.14 - 0.35))
        self.assertAlmostEqual(pll.ring_step(500e6), 2 * NS / 60)
        with self.assertRaises(ValueError):
            pll.ring_step(0)


class Decks(unittest.TestCase):

    def instance(self, deck, name):
        lines = deck.splitlines()
        start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
        text = lines[start]
        for line in lines[start + 1:]:
            if not line.startswith("+"):
                break
            text += " " + line[1:]
        return text.split()

    def test_core_deck_codes_in_port_order(self):
        deck = pll.core_deck(CORNER, "core", band=2, ratio=9, vctrl=0.6, stop=10 * NS, step=10 * PS,
                             vectors=["v(ph0)"])
        ports = self.instance(deck, "xcore")
        # ref pd en wide preset level1 level0 scale1 scale0 band1 band0 p2 p1 p0
        self.assertEqual(ports[8:15], ["0", "vdd", "vdd", "0", "0", "0", "vdd"])
        self.assertEqual(ports[-1], "spora_core")

    def test_clock_deck_codes_in_port_order(self):
        deck = pll.clock_deck(CORNER, "ring", band=1, ratio=12, vctrl=0.7, stop=10 * NS, step=10 * PS,
                              vectors=["v(ph0)"])
        ports = self.instance(deck, "xclock")
        # vctrl band1 band0 pd ibias p2 p1 p0
        self.assertEqual(ports[1:9], ["vctrl", "0", "vdd", "0", "ib_vco", "vdd", "0", "0"])
        self.assertIn("vctrl vctrl 0 0.700000", deck)
        self.assertIn("set num_threads=1", deck)

    def test_clock_source(self):
        text = pll.clock_source("ref", VDD, 3 * NS)
        pulse = re.search(r"pulse\(0 1.2 (\S+) (\S+) (\S+) (\S+) (\S+)\)", text)
        delay, rise, fall, high, period = (float(value) for value in pulse.groups())
        self.assertAlmostEqual(delay, 3 * NS)
        self.assertAlmostEqual(period, 20 * NS)
        self.assertAlmostEqual(high + rise, period / 2)
        self.assertIn(f"rrefsrc refsrc refin {pll.SOURCE_OHM}", text)
        self.assertIn("xrefbuf ref refin vdd 0 sg13g2_buf_2", text)
        self.assertIn("vrefsrc refsrc 0 0\n", pll.clock_source("ref", VDD, None))

    def test_start_state(self):
        card = pll.initial_conditions("xpath", 0.6, VDD, clock="xclock")
        self.assertTrue(card.startswith(".ic "))
        self.assertIn("v(vctrl)=0.600000", card)
        self.assertIn("v(xpath.xlpf.vc1)=0.600000", card)
        self.assertIn("v(xclock.xring.b0)=1.1880", card)
        self.assertIn("v(xclock.xdum7.mod_b)=1.2000", card)
        self.assertNotIn("xclock", pll.initial_conditions("xpath", 0.6, VDD))

    def test_start_state_on_klu(self):
        self.assertIn("v(xpath.xlpf.rb1)=0.600000", pll.initial_conditions("xpath", 0.6, VDD))
        card = pll.initial_conditions("xpath", 0.6, VDD, klu=True)
        self.assertNotIn("rb1", card)
        self.assertNotIn("rb2", card)
        self.assertIn("v(xpath.xlpf.r1)=0.600000", card)
        self.assertIn("v(xpath.xlpf.vc1)=0.600000", card)


if __name__ == "__main__":
    unittest.main()
