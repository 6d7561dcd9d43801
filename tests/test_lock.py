# ==============================================================================
#  test_lock.py             lock judgement and per-cycle records
# ==============================================================================

import dataclasses
import tempfile
import unittest
from pathlib import Path

import numpy as np

from spora import lock

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
NS = 1e-9
PS = 1e-12


def good():
    return lock.read_record(CASES / "lock_good.txt")


def changed(record, **columns):
    return dataclasses.replace(record, **columns)


class Records(unittest.TestCase):

    def test_good_record_passes(self):
        verdict = lock.judge(good(), VDD)
        self.assertTrue(verdict.locked, verdict.failures)
        self.assertAlmostEqual(verdict.offset / PS, 12.4, delta=0.1)
        self.assertAlmostEqual(verdict.vctrl, 0.6234, delta=1e-4)

    def test_drifting_record_fails(self):
        verdict = lock.judge(lock.read_record(CASES / "lock_drifting.txt"), VDD)
        self.assertFalse(verdict.locked)
        self.assertAlmostEqual(verdict.slope / PS, 0.78, delta=0.01)
        self.assertRegex(" ".join(verdict.failures), "moves \\+0.780 ps a cycle")

    def test_unsettled_record_fails(self):
        verdict = lock.judge(lock.read_record(CASES / "lock_unsettled.txt"), VDD)
        self.assertFalse(verdict.locked)
        self.assertRegex(" ".join(verdict.failures), "scatters")
        self.assertRegex(" ".join(verdict.failures), "vctrl moves")

    def test_cut_short_record_fails(self):
        verdict = lock.judge(lock.read_record(CASES / "lock_cut_short.txt"), VDD)
        self.assertFalse(verdict.locked)
        self.assertEqual(len(verdict.failures), 1, verdict.failures)
        self.assertRegex(verdict.failures[0], "before its stop time")


class SettlingRun(unittest.TestCase):

    def test_typical_run_passes(self):
        record = lock.read_record(CASES / "lock_settling_tt.txt")
        verdict = lock.judge(record, VDD)
        self.assertTrue(verdict.locked, verdict.failures)
        self.assertAlmostEqual(verdict.offset / PS, 12.95, delta=0.01)

    def test_typical_run_stopped_early_fails(self):
        record = lock.read_record(CASES / "lock_settling_tt.txt")
        short = lock.Record(record.time[:-20], record.error[:-20], record.vctrl[:-20], record.wide[:-20],
                            record.lock[:-20], record.stop, record.time[-20])
        verdict = lock.judge(short, VDD)
        self.assertFalse(verdict.locked)
        self.assertRegex(" ".join(verdict.failures), "before its stop time")


class Conditions(unittest.TestCase):

    def test_drift_of_either_sign(self):
        record = good()
        ramp = 0.06 * PS * np.arange(record.time.size)
        for sign in (1, -1):
            with self.subTest(sign=sign):
                self.assertFalse(lock.judge(changed(record, error=record.error + sign * ramp), VDD).locked)
        self.assertTrue(lock.judge(changed(record, error=record.error + 0.04 * PS * np.arange(record.time.size)),
                                   VDD).locked)

    def test_outlier_at_either_end_of_the_tail(self):
        record = good()
        for index in (-50, -1):
            with self.subTest(index=index):
                error = record.error.copy()
                error[index] += 5 * PS
                verdict = lock.judge(changed(record, error=error), VDD)
                self.assertFalse(verdict.locked)
                self.assertRegex(" ".join(verdict.failures), "scatters")
        error = record.error.copy()
        error[-51] += 5 * PS
        self.assertTrue(lock.judge(changed(record, error=error), VDD).locked)

    def test_vctrl_moving_or_outside_the_window(self):
        record = good()
        ramp = np.zeros(record.time.size)
        ramp[-50:] = np.linspace(0, 0.8e-3, 50)
        self.assertFalse(lock.judge(changed(record, vctrl=record.vctrl + ramp), VDD).locked)
        self.assertFalse(lock.judge(changed(record, vctrl=record.vctrl - ramp), VDD).locked)
        for level in (0.34, VDD - 0.34):
            with self.subTest(level=level):
                verdict = lock.judge(changed(record, vctrl=np.full(record.time.size, level)), VDD)
                self.assertFalse(verdict.locked)
                self.assertRegex(" ".join(verdict.failures), "leaves the window")

    def test_lock_and_mode(self):
        record = good()
        dropped = record.lock.copy()
        dropped[120] = 0
        self.assertFalse(lock.judge(changed(record, lock=dropped), VDD).locked)
        late_wide = record.wide.copy()
        late_wide[-10] = 1
        self.assertFalse(lock.judge(changed(record, wide=late_wide), VDD).locked)
        never = np.zeros(record.time.size)
        self.assertFalse(lock.judge(changed(record, lock=never), VDD).locked)

    def test_offset_outside_the_quiet_window(self):
        record = good()
        for sign in (1, -1):
            with self.subTest(sign=sign):
                self.assertFalse(lock.judge(changed(record, error=sign * (record.error + 100 * PS)), VDD).locked)

    def test_too_few_cycles(self):
        record = good()
        short = lock.Record(record.time[:49], record.error[:49], record.vctrl[:49], record.wide[:49],
                            record.lock[:49], record.stop, record.end)
        verdict = lock.judge(short, VDD)
        self.assertFalse(verdict.locked)
        self.assertRegex(" ".join(verdict.failures), "49 cycles recorded, 50 needed")


class CycleRecord(unittest.TestCase):

    def test_known_answer(self):
        time = np.linspace(0, 100 * NS, 10001)
        vctrl = 0.5 + 1e6 * time
        ref = np.arange(5, 100, 20) * NS
        fb = ref + np.array([30, -12, 7, 0, 3]) * PS
        wide = np.where(time < 50 * NS, VDD, 0.0)
        locked = np.where(time > 30 * NS, VDD, 0.0)
        record = lock.cycle_record(time, vctrl, wide, locked, ref, fb, VDD, 100 * NS)
        np.testing.assert_allclose(record.time, ref[:-1])
        np.testing.assert_allclose(record.error / PS, [30, -12, 7, 0], atol=1e-6)
        np.testing.assert_allclose(record.vctrl, 0.5 + 1e6 * (ref[:-1] + 10 * NS), atol=1e-9)
        np.testing.assert_array_equal(record.wide, [1, 1, 1, 0])
        np.testing.assert_array_equal(record.lock, [0, 0, 1, 1])
        self.assertEqual(record.end, 100 * NS)

    def test_swapped_edges_change_the_sign(self):
        time = np.linspace(0, 100 * NS, 1001)
        ref = np.arange(5, 100, 20) * NS
        flat = np.zeros(time.size)
        forward = lock.cycle_record(time, flat + 0.6, flat, flat, ref, ref + 30 * PS, VDD, 100 * NS)
        backward = lock.cycle_record(time, flat + 0.6, flat, flat, ref + 30 * PS, ref, VDD, 100 * NS)
        np.testing.assert_allclose(forward.error, -backward.error)
        self.assertGreater(forward.error[0], 0)

    def test_too_few_edges(self):
        time = np.linspace(0, 100 * NS, 1001)
        flat = np.zeros(time.size)
        with self.assertRaises(ValueError):
            lock.cycle_record(time, flat, flat, flat, [5 * NS, 25 * NS], [5 * NS, 25 * NS], VDD, 100 * NS)


class Files(unittest.TestCase):

    def test_round_trip(self):
        record = good()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.txt"
            lock.write_record(path, record, "note")
            again = lock.read_record(path)
        np.testing.assert_allclose(again.error, record.error, rtol=1e-6)
        self.assertEqual(again.stop, record.stop)

    def test_garbled_or_missing(self):
        text = (CASES / "lock_good.txt").read_text()
        cases = {"missing stop": text.replace("# stop_s", "# stopped"),
                 "missing end": text.replace("# end_s", "# ended"),
                 "short row": text.replace(" 0 1\n", " 0\n", 1),
                 "word": text.replace(" 1 0\n", " 1 x\n", 1),
                 "not finite": text.replace(" 1 0\n", " 1 nan\n", 1),
                 "level not 0 or 1": text.replace(" 1 0\n", " 1 0.5\n", 1),
                 "time backwards": text.replace("1.250000000e-07", "1.000000000e-07", 1),
                 "no cycles": "\n".join(line for line in text.splitlines() if line.startswith("#"))}
        with tempfile.TemporaryDirectory() as folder:
            for name, body in cases.items():
                with self.subTest(case=name):
                    path = Path(folder) / "record.txt"
                    path.write_text(body)
                    with self.assertRaises(ValueError):
                        lock.read_record(path)
            with self.assertRaises(ValueError):
                lock.read_record(Path(folder) / "absent.txt")


if __name__ == "__main__":
    unittest.main()
