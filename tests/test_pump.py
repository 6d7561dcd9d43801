# ==============================================================================
#  test_pump.py             pump bench offset and sub-pump ratio
# ==============================================================================

import unittest
from pathlib import Path

import numpy as np

from spora import pump

PS = 1e-12
UA = 1e-6
STEP = 10e-12
SUPPLY = 0.6


def record(offset=12 * PS, current=15 * UA, drift=0.0, stop=None, leak=3e-9, dump_shift=0.0):
    """A held-vctrl record with a known offset, from a pulse at every reference edge.

    Every cycle's pulse carries -current * offset, the last one current *
    ERROR more, and drift adds that much offset in each further cycle. A
    steady leak current flows in as well and leaves through the hold resistor,
    which moves the offset by -leak * PERIOD / current (-4 ps by default).
    """
    if stop is None:
        stop = pump.FIRST_EDGE + pump.CYCLES * pump.PERIOD
    time = np.arange(0, stop + STEP / 2, STEP)
    injected = np.full_like(time, leak)
    for index in range(pump.CYCLES):
        charge = -current * (offset + drift * index)
        if index == pump.CYCLES - 1:
            charge += current * pump.ERROR
        # place the pulse by sample index, since a mask on float times
        # can drop one of its samples
        first = int(round((pump.FIRST_EDGE + index * pump.PERIOD) / STEP))
        samples = int(round(200e-12 / STEP))
        injected[first:first + samples] += charge / (samples * STEP)

    vctrl = np.empty_like(time)
    vctrl[0] = SUPPLY + leak * pump.HOLD_RESISTANCE
    for sample in range(1, time.size):
        returned = (vctrl[sample - 1] - SUPPLY) / pump.HOLD_RESISTANCE
        vctrl[sample] = vctrl[sample - 1] + STEP * (injected[sample - 1] - returned) / pump.HOLD_CAPACITANCE
    returned = (vctrl - SUPPLY) / pump.HOLD_RESISTANCE
    return time, vctrl, returned, vctrl + dump_shift


def measure(time, vctrl, returned):
    return pump.offset(pump.cycle_charges(time, vctrl, returned))


class Offset(unittest.TestCase):

    def test_known_offset_and_current(self):
        offset, current = measure(*record()[:3])
        self.assertAlmostEqual(offset / PS, 8.0, delta=0.2)
        self.assertAlmostEqual(current / UA, 15.0, delta=0.15)

    def test_sign_follows_the_charge(self):
        offset, _ = measure(*record(offset=-12 * PS, leak=-3e-9)[:3])
        self.assertAlmostEqual(offset / PS, -8.0, delta=0.2)

    def test_leak_is_counted(self):
        offset, _ = measure(*record(leak=0.0)[:3])
        self.assertAlmostEqual(offset / PS, 12.0, delta=0.2)

    def test_drifting_record_fails(self):
        with self.assertRaisesRegex(ValueError, "not settled"):
            measure(*record(drift=3 * PS)[:3])

    def test_drift_allowed_in_share_of_a_large_offset(self):
        # The drift runs on into the late cycle, so the net current reads
        # 197.6 / 200 of its value and the offset -82.8 ps reads -83.8 ps.
        offset, _ = measure(*record(offset=-90 * PS, leak=0.0, drift=2.4 * PS)[:3])
        self.assertAlmostEqual(offset / PS, -83.8, delta=0.2)
        with self.assertRaisesRegex(ValueError, "not settled"):
            measure(*record(offset=-20 * PS, leak=0.0, drift=2.4 * PS)[:3])

    def test_small_drift_passes(self):
        offset, _ = measure(*record(drift=0.5 * PS)[:3])
        self.assertAlmostEqual(offset / PS, 9.5, delta=0.2)

    def test_cut_short_record_fails(self):
        with self.assertRaisesRegex(ValueError, "before cycle 4"):
            measure(*record(stop=90e-9)[:3])

    def test_pump_that_does_not_correct_fails(self):
        time, vctrl, returned, _ = record(current=-15 * UA)
        with self.assertRaisesRegex(ValueError, "does not correct"):
            measure(time, vctrl, returned)

    def test_garbled_input_fails(self):
        time, vctrl, returned, _ = record()
        vctrl[100] = np.nan
        with self.assertRaises(ValueError):
            measure(time, vctrl, returned)
        with self.assertRaises(ValueError):
            pump.offset([1e-16, 2e-16, 3e-16])


class Worst(unittest.TestCase):

    def test_worst_in_both_orders(self):
        self.assertEqual(pump.worst([3.0, -7.0, 5.0]), -7.0)
        self.assertEqual(pump.worst([5.0, -7.0, 3.0]), -7.0)
        self.assertEqual(pump.worst([-2.0, 9.0]), 9.0)
        self.assertEqual(pump.worst([9.0, -2.0]), 9.0)

    def test_empty_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            pump.worst([])
        with self.assertRaises(ValueError):
            pump.worst([1.0, np.inf])


class DumpError(unittest.TestCase):

    def test_known_shift(self):
        time, vctrl, _, dump = record(dump_shift=-0.4e-3)
        self.assertAlmostEqual(pump.dump_error(time, vctrl, dump) * 1e3, 0.4, delta=1e-6)

    def test_worst_instant_in_both_orders(self):
        time, vctrl, _, _ = record()
        late = time > pump.FIRST_EDGE + 1.5 * pump.PERIOD
        for first, second in ((0.2e-3, 0.9e-3), (0.9e-3, 0.2e-3)):
            dump = vctrl + np.where(late, second, first)
            self.assertAlmostEqual(pump.dump_error(time, vctrl, dump) * 1e3, 0.9, delta=1e-6)

    def test_cut_short_record_fails(self):
        time, vctrl, _, dump = record(stop=30e-9)
        with self.assertRaises(ValueError):
            pump.dump_error(time, vctrl, dump)


class SubRatio(unittest.TestCase):

    CASES = Path(__file__).resolve().parent / "cases"

    def test_known_ratio(self):
        source, sink = pump.sub_ratios(0.8e-6, 10.8e-6, -0.8e-6, -10.8e-6)
        self.assertAlmostEqual(source, 1.0, places=9)
        self.assertAlmostEqual(sink, 1.0, places=9)

    def test_doubled_sub_and_halved_main(self):
        source, sink = pump.sub_ratios(1.6e-6, 10.8e-6, -0.8e-6, -21.6e-6)
        self.assertAlmostEqual(source, 2.0, places=9)
        self.assertAlmostEqual(sink, 0.5, places=9)

    def test_worse_side_in_both_orders(self):
        self.assertEqual(pump.worst_ratio([0.9, 1.12]), 1.12)
        self.assertEqual(pump.worst_ratio([1.12, 0.9]), 1.12)
        self.assertEqual(pump.worst_ratio([0.88, 1.1]), 0.88)
        self.assertEqual(pump.worst_ratio([1.1, 0.88]), 0.88)

    def test_dead_sub_side_reads_zero(self):
        source, sink = pump.sub_ratios(0.8e-6, 10.8e-6, -1e-12, -10.8e-6)
        self.assertAlmostEqual(pump.worst_ratio([source, sink]), 0.0, delta=1e-4)
        source, sink = pump.sub_ratios(0.0, 10.8e-6, -0.8e-6, -10.8e-6)
        self.assertEqual(pump.worst_ratio([source, sink]), 0.0)

    def test_dead_or_reversed_main_fails(self):
        with self.assertRaisesRegex(ValueError, "main source"):
            pump.sub_ratios(0.8e-6, 0.0, -0.8e-6, -10.8e-6)
        with self.assertRaisesRegex(ValueError, "main sink"):
            pump.sub_ratios(0.8e-6, 10.8e-6, -0.8e-6, 10.8e-6)

    def test_rail_file(self):
        rails = pump.read_values(self.CASES / "pump_rails_good.txt", pump.RAIL_NAMES)
        source, sink = pump.sub_ratios(**rails)
        self.assertAlmostEqual(source, 0.805906 / 10.8634 * 27 / 2, places=6)
        self.assertAlmostEqual(sink, 0.808889 / 10.8552 * 27 / 2, places=6)

    def test_missing_or_garbled_rail_file_fails(self):
        for name in ("pump_rails_missing.txt", "pump_rails_garbled.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                pump.read_values(self.CASES / name, pump.RAIL_NAMES)
        with self.assertRaises(ValueError):
            pump.worst_ratio([])
        with self.assertRaises(ValueError):
            pump.sub_ratios(0.8e-6, np.nan, -0.8e-6, -10.8e-6)


class ModeKick(unittest.TestCase):

    START = 35e-9

    def kick_run(self, step=0.0, pulse=0.0, drift=0.0, stop=240e-9):
        """A run whose filter takes step volts 20 ns after START, of which pulse C come from the pump,
        on top of drift volts a reference period."""
        time = np.linspace(0, stop, int(round(stop / 0.1e-9)) + 1)
        rise = np.clip((time - self.START - 20e-9) / 10e-9, 0, 1)
        current = np.where((time >= self.START + 20e-9) & (time < self.START + 30e-9), pulse / 10e-9, 0.0)
        wide = np.where(time < self.START, 1.2, 0.0)
        level = 0.6 + step * rise + drift * time / pump.PERIOD
        return {"time": time, "wide": wide, "vctrl": level, "vc1": level.copy(), "current": current}

    def test_known_kick(self):
        charge, step, pumped = pump.mode_kick(self.kick_run(1e-3, 50e-15), self.kick_run(stop=80e-9),
                                              60e-12, 1.5e-12, self.START)
        self.assertAlmostEqual(charge / 1e-15, 61.5, delta=0.01)
        self.assertAlmostEqual(step / 1e-3, 1.0, delta=1e-6)
        self.assertAlmostEqual(pumped / 1e-15, 50.0, delta=1.0)

    def test_narrow_run_is_scaled_to_the_window_and_taken_out(self):
        # 0.1 mV a period runs in both, 1 mV over the window
        charge, step, _ = pump.mode_kick(self.kick_run(-1e-3, drift=0.1e-3), self.kick_run(drift=0.1e-3, stop=80e-9),
                                         60e-12, 1.5e-12, self.START)
        self.assertAlmostEqual(charge / 1e-15, -61.5, delta=0.01)
        self.assertAlmostEqual(step / 1e-3, -1.0, delta=1e-6)
        charge, _, _ = pump.mode_kick(self.kick_run(drift=0.1e-3), self.kick_run(stop=80e-9),
                                      60e-12, 1.5e-12, self.START)
        self.assertAlmostEqual(charge / 1e-15, 61.5, delta=0.01)

    def test_switch_time(self):
        run = self.kick_run()
        self.assertAlmostEqual(pump.switch_time(run["time"], run["wide"], 1.2) / 1e-9, 35.0, delta=0.15)
        with self.assertRaises(ValueError):
            pump.switch_time(run["time"], np.full_like(run["time"], 1.2), 1.2)
        twice = np.where((run["time"] > 100e-9) & (run["time"] < 120e-9), 1.2, run["wide"])
        with self.assertRaises(ValueError):
            pump.switch_time(run["time"], twice, 1.2)

    def test_short_record_or_bad_capacitance_fails(self):
        with self.assertRaises(ValueError):
            pump.mode_kick(self.kick_run(stop=200e-9), self.kick_run(), 60e-12, 1.5e-12, self.START)
        with self.assertRaises(ValueError):
            pump.mode_kick(self.kick_run(), self.kick_run(stop=60e-9), 60e-12, 1.5e-12, self.START)
        with self.assertRaises(ValueError):
            pump.mode_kick(self.kick_run(), self.kick_run(), 0.0, 1.5e-12, self.START)
        garbled = self.kick_run()
        garbled["vc1"][500] = np.nan
        with self.assertRaises(ValueError):
            pump.mode_kick(garbled, self.kick_run(), 60e-12, 1.5e-12, self.START)
