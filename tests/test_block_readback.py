# ==============================================================================
#  test_block_readback.py   model filter and detector readback on stubs
# ==============================================================================
# filter_values and detector build their decks in Python and run them through
# ngspice.run. Here ngspice.run gets each generated deck with its circuit
# replaced: the deck's voltage sources and its .control block stay as
# generated, and a stub from tests/cases takes the place of the kit buffers
# and the SPORA cells. The stub decks name their nodes as the generated decks
# do.

import math
import re
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from spora import blocks, ngspice

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9


def stub_text(case, **params):
    text = (CASES / case).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^(\.param\s+{name}\s*=\s*)\S+", lambda match: match[1] + str(value), text,
                              flags=re.M)
        if count != 1:
            raise ValueError(f"{case} holds no .param {name}")
    return text


def splice(deck, stub):
    """The generated deck with its sources and .control block around the stub's circuit."""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise ValueError(f"the generated deck holds {len(starts)} .control blocks, one expected")
    kept, keep = [lines[0]], False
    for line in lines[1:starts[0]]:
        if line.startswith("+"):
            if keep:
                kept.append(line)
            continue
        keep = line[:1].lower() == "v"
        if keep:
            kept.append(line)
    circuit = [line for line in stub.splitlines()[1:] if line.strip().lower() != ".end"]
    return "\n".join(kept + circuit + lines[starts[0]:]) + "\n"


class StubbedRuns(unittest.TestCase):
    """Runs a blocks function at a 1.2 V corner with ngspice.run on a stub."""

    case = None

    def run_block(self, function, *args, **params):
        stub = stub_text(self.case, **params)
        real = ngspice.run
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        corner = {"header": Path(folder.name) / "header.spice", "netlist": Path(folder.name) / "netlist.spice",
                  "vdd": 1.2, "folder": folder.name, "name": "tt_1p20V_27C"}
        with mock.patch.object(blocks.ngspice, "run", lambda deck, where, name: real(splice(deck, stub), where, name)):
            return function(corner, *args)


# ------------------------------------------------------------------------------
#  Filter
# ------------------------------------------------------------------------------

def read_c1(r, c1, c2, frequency=1e4):
    """C1 as the readback takes it: the admittance at 10 kHz over omega, less C2."""
    omega = 2 * math.pi * frequency
    admittance = 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))
    return admittance.imag / omega - c2


class FilterReadback(StubbedRuns):
    case = "filter_stub.sp"

    def test_known_filter(self):
        values = self.run_block(blocks.filter_values)
        c1 = read_c1(10e3, 60e-12, 4e-12)
        self.assertAlmostEqual(values["r_narrow"] / 10e3, 1, delta=1e-4)
        self.assertAlmostEqual(values["r_wide"] / (10e3 * 3.5e3 / 13.5e3), 1, delta=1e-4)
        self.assertAlmostEqual(values["c1"] / c1, 1, delta=1e-4)
        self.assertAlmostEqual(values["c2"] / 4e-12, 1, delta=1e-4)
        for name, level in (("v_bottom", 0.35), ("v_middle", 0.6), ("v_top", 0.85), ("v_level3", 0.62)):
            self.assertAlmostEqual(values[name], level, delta=1e-6)

        # preset: 2 kOhm into 64 pF both ways, read back over C1 + C2 as read
        self.assertAlmostEqual(values["preset_down"] / (128 * NS), 1, delta=2e-3)
        self.assertAlmostEqual(values["preset_up"] / (128 * NS), 1, delta=2e-3)
        self.assertAlmostEqual(values["r_preset"] / (128 * NS / (c1 + 4e-12)), 1, delta=2e-3)

    def test_slower_preset_step_in_both_orders(self):
        c1 = read_c1(10e3, 60e-12, 4e-12)
        for change, slower in (({"rup": "4k"}, "preset_up"), ({"rdown": "4k"}, "preset_down")):
            values = self.run_block(blocks.filter_values, **change)
            self.assertAlmostEqual(values[slower] / (256 * NS), 1, delta=2e-3)
            self.assertAlmostEqual(values["r_preset"] / (256 * NS / (c1 + 4e-12)), 1, delta=2e-3)

    def test_unsettled_preset_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "does not settle"):
            self.run_block(blocks.filter_values, rdown="20k")
        with self.assertRaisesRegex(ngspice.SimulationError, "covers"):
            self.run_block(blocks.filter_values, rup="40k")

    def test_levels_out_of_order_fail(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "out of order"):
            self.run_block(blocks.filter_values, middle=0.9)

    def test_open_capacitor_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            self.run_block(blocks.filter_values, c1="1e-30")


class StepTime(unittest.TestCase):

    def rc_step(self, start, tau, level_from, level_to, stop=2e-6, points=4001):
        time = np.linspace(0, stop, points)
        value = np.where(time < start, level_from,
                         level_to + (level_from - level_to) * np.exp(-np.clip(time - start, 0, None) / tau))
        return time, value

    def test_known_time_constant_both_ways(self):
        for level_from, level_to in ((0.85, 0.35), (0.35, 0.85)):
            time, value = self.rc_step(100 * NS, 256 * NS, level_from, level_to)
            measured = blocks.step_time(time, value, 100 * NS, 2e-6, level_from, level_to)
            self.assertAlmostEqual(measured / (256 * NS), 1, delta=1e-3)

    def test_other_share(self):
        time, value = self.rc_step(0, 100 * NS, 0.85, 0.35)
        measured = blocks.step_time(time, value, 0, 2e-6, 0.85, 0.35, share=0.9)
        self.assertAlmostEqual(measured / (100 * NS * math.log(10)), 1, delta=1e-3)

    def test_linear_ramp(self):
        time = np.array([0, 1e-6, 2e-6])
        value = np.array([0.35, 0.85, 0.85])
        share = 1 - math.exp(-1)
        self.assertAlmostEqual(blocks.step_time(time, value, 0, 2e-6, 0.35, 0.85) / (share * 1e-6), 1, places=9)

    def test_step_that_stops_short_fails(self):
        time, value = self.rc_step(0, 3e-6, 0.85, 0.35)
        with self.assertRaisesRegex(ngspice.SimulationError, "covers"):
            blocks.step_time(time, value, 0, 2e-6, 0.85, 0.35)

    def test_garbled_record_fails(self):
        time, value = self.rc_step(0, 100 * NS, 0.85, 0.35)
        value[10] = np.nan
        with self.assertRaises(ValueError):
            blocks.step_time(time, value, 0, 2e-6, 0.85, 0.35)
        with self.assertRaises(ValueError):
            blocks.step_time(time[::-1], value[::-1], 0, 2e-6, 0.85, 0.35)


# ------------------------------------------------------------------------------
#  PFD reset delay and PWD thresholds
# ------------------------------------------------------------------------------
# With the reference leading, the quiet bracket 0 to 360 ps and the wide
# bracket 120 to 600 ps are halved four times: a quiet threshold of 93 ps
# ends in 90 to 112.5 ps and a wide one of 290 ps in 270 to 300 ps. The
# stub's delay lines hold the widths to about 1 ps.

class DetectorReadback(StubbedRuns):
    case = "detector_stub.sp"

    def test_known_detector(self):
        values = self.run_block(blocks.detector, 0.6, 2)
        self.assertAlmostEqual(values["width_up"] / PS, 180, delta=2)
        self.assertAlmostEqual(values["width_dn"] / PS, 180, delta=2)
        self.assertAlmostEqual(values["quiet_error"] / PS, 101.25, delta=1e-6)
        self.assertAlmostEqual(values["wide_error"] / PS, 285, delta=1e-6)
        self.assertAlmostEqual((values["t_quiet"] - values["t_reset"]) / PS, 101.25, delta=1e-6)
        self.assertAlmostEqual((values["t_wide"] - values["t_reset"]) / PS, 285, delta=1e-6)
        self.assertEqual([round(value / PS, 6) for value in values["resolution"]], [11.25, 15])

    def test_reset_is_the_mean_of_both_pulses(self):
        values = self.run_block(blocks.detector, 0.6, 2, skew="40p")
        self.assertAlmostEqual(values["width_dn"] - values["width_up"], 40 * PS, delta=1 * PS)
        self.assertAlmostEqual(values["t_reset"], (values["width_up"] + values["width_dn"]) / 2, delta=1e-15)
        self.assertAlmostEqual(values["t_quiet"] / PS, values["t_reset"] / PS + 101.25, delta=1e-6)

    def test_threshold_past_its_bracket_is_taken_again(self):
        # second run over 0 to 1200 and 0 to 2400 ps: 75 to 150 and 600 to 750 ps
        values = self.run_block(blocks.detector, 0.6, 2, wide_error=700)
        self.assertAlmostEqual(values["quiet_error"] / PS, 112.5, delta=1e-6)
        self.assertAlmostEqual(values["wide_error"] / PS, 675, delta=1e-6)
        self.assertEqual([round(value / PS, 6) for value in values["resolution"]], [37.5, 75])

    def test_threshold_past_the_wider_bracket_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "outside 2400 ps"):
            self.run_block(blocks.detector, 0.6, 2, wide_error=2600)

    def test_quiet_low_without_error_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "without phase error"):
            self.run_block(blocks.detector, 0.6, 2, stuck=1)


if __name__ == "__main__":
    unittest.main()
