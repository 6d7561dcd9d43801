# ==============================================================================
#  test_correction.py       count and correction of the cycles bench
# ==============================================================================

import tempfile
import unittest
from pathlib import Path

import numpy as np

from spora import correction

CASES = Path(__file__).resolve().parent / "cases"
CYCLES = 10
PS = 1e-12
FC = 1e-15
NS = 1e-9
I_EFF = 10e-6


def read(name):
    return correction.read_record(CASES / f"cycles_{name}.txt")


def failing(verdict):
    return {name for name, passed in verdict.tests.items() if not passed}


def swapped(record):
    return correction.Record(record.runs[::-1], record.i_eff, record.ratio, record.sense, record.apart)


def made(first_charges, later_charge=0.0, sense=1, starts=(20 * PS, -20 * PS), counts=(12, 12)):
    """Two runs from stated numbers: errors that fall by 0.7 a cycle, the first-cycle charges given,
    the same charge in every later cycle of both runs, and I_eff = 10 uA (bound 0.5 fC)."""
    runs = []
    for name, start, charge, count in zip(("early", "late"), starts, first_charges, counts):
        errors = start * 0.7 ** np.arange(CYCLES + 1)
        charges = np.full(CYCLES, later_charge)
        charges[0] = charge
        runs.append(correction.Run(name, errors, charges, np.full(CYCLES, count)))
    return correction.Record(runs, I_EFF, 12, sense=sense, apart=40 * PS)


# ------------------------------------------------------------------------------
#  Made-up loop records
# ------------------------------------------------------------------------------

class Records(unittest.TestCase):

    def test_good_pump_passes(self):
        verdict = correction.judge(read("good"), CYCLES)
        self.assertTrue(verdict.ok, verdict.failures)
        self.assertEqual(verdict.failures, [])
        self.assertAlmostEqual(verdict.charge_bound / FC, 0.4955, delta=1e-4)
        self.assertAlmostEqual(verdict.gain_bound / FC, 0.1982, delta=1e-4)
        self.assertAlmostEqual(verdict.difference[0] / PS, 40.0, delta=1e-6)
        self.assertAlmostEqual(verdict.lock_point / PS, -13.7, delta=0.1)
        self.assertAlmostEqual(verdict.static / FC, 0.158, delta=0.001)

    def test_wrong_sign_fails_on_sign(self):
        verdict = correction.judge(read("wrong_sign"), CYCLES)
        self.assertFalse(verdict.ok)
        self.assertEqual(failing(verdict), {"sign", "shrinks"})
        self.assertLess(verdict.charge_difference, 0)

    def test_dead_pump_fails_on_gain(self):
        verdict = correction.judge(read("dead_pump"), CYCLES)
        self.assertFalse(verdict.ok)
        self.assertEqual(failing(verdict), {"sign", "gain", "lock_point", "shrinks"})
        self.assertEqual(verdict.charge_difference, 0)
        self.assertTrue(np.isnan(verdict.lock_point))
        self.assertRegex(" ".join(verdict.failures), "no lock point")

    def test_dead_main_sink_fails_on_common_charge(self):
        # The runs' charges still differ by about 20 ps times (I_M - 2 I_S) with the PFD's gain of
        # 1.15, just over the bound, so only the common charge (1.87 fC a cycle at zero error) shows it.
        verdict = correction.judge(read("main_sink_dead"), CYCLES)
        self.assertFalse(verdict.ok)
        self.assertTrue(verdict.tests["sign"] and verdict.tests["gain"])
        self.assertEqual(failing(verdict), {"static", "drift", "lock_point", "shrinks"})
        self.assertAlmostEqual(verdict.charge_difference / FC, 0.211, delta=0.001)
        self.assertAlmostEqual(verdict.static / FC, 2.15, delta=0.01)
        self.assertGreater(verdict.drift / FC, 1.87)

    def test_dead_sub_source_fails_on_lock_point(self):
        # The difference and its convergence pass, because the common charge cancels in them.
        verdict = correction.judge(read("sub_source_dead"), CYCLES)
        self.assertFalse(verdict.ok)
        self.assertEqual(failing(verdict), {"static", "drift", "lock_point"})
        self.assertAlmostEqual(verdict.lock_point / NS, 1.32, delta=0.01)
        self.assertAlmostEqual(verdict.static / FC, -15.65, delta=0.01)

    def test_both_orders(self):
        for name in ("good", "wrong_sign", "dead_pump", "main_sink_dead", "sub_source_dead"):
            with self.subTest(record=name):
                forward = correction.judge(read(name), CYCLES)
                backward = correction.judge(swapped(read(name)), CYCLES)
                self.assertEqual(forward.tests, backward.tests)
                np.testing.assert_allclose(backward.difference, -forward.difference)
                self.assertEqual(backward.charge_difference, -forward.charge_difference)
                for figure in ("gain_bound", "static", "drift", "lock_point"):
                    np.testing.assert_allclose(getattr(backward, figure), getattr(forward, figure), rtol=1e-12)

    def test_cut_short_fails(self):
        with self.assertRaisesRegex(ValueError, "holds 8 cycles, 10 judged"):
            correction.judge(read("cut_short"), CYCLES)
        self.assertTrue(correction.judge(read("cut_short"), CYCLES - 2).tests["static"])


class BenchRuns(unittest.TestCase):
    """Records that the cycles bench wrote in signoff sim at tt (commit cfe5e70), ss (commit 1493fd2)
    and ff (commit 1410796), all with the same bench and circuits, and the figures that it printed."""

    def test_typical_corner_passes(self):
        verdict = correction.judge(read("tt"), CYCLES)
        self.assertTrue(verdict.ok, verdict.failures)
        for figure, printed, unit in (("charge_difference", 0.8921, FC), ("gain_bound", 0.3082, FC),
                                      ("static", 0.1265, FC), ("drift", 0.1221, FC), ("charge_bound", 0.7731, FC),
                                      ("lock_point", -5.47, PS)):
            with self.subTest(figure=figure):
                self.assertAlmostEqual(getattr(verdict, figure) / unit, printed, delta=0.00006 if unit == FC else 0.006)
        self.assertAlmostEqual(verdict.difference[0] / PS, 39.868, delta=0.0006)
        self.assertAlmostEqual(verdict.difference[-1] / PS, 5.934, delta=0.0006)

    def test_slow_corner_fails_on_static_charge(self):
        # signoff sim of commit 1493fd2 at ss: the first cycles give 39 nA a ps of error against
        # 13.4 uA of DC net current, so the lock point (-31.1 ps) lies within 50 ps while the
        # static charge (1.22 fC) does not lie within I_eff times 50 ps.
        verdict = correction.judge(read("ss"), CYCLES)
        self.assertEqual(failing(verdict), {"static"})
        for figure, printed, unit in (("charge_difference", 1.6510, FC), ("gain_bound", 0.2810, FC),
                                      ("static", 1.2209, FC), ("drift", 0.4131, FC), ("charge_bound", 0.6689, FC),
                                      ("lock_point", -31.10, PS)):
            with self.subTest(figure=figure):
                self.assertAlmostEqual(getattr(verdict, figure) / unit, printed, delta=0.00006 if unit == FC else 0.006)

    def test_fast_corner_fails_on_gain(self):
        # At ff the first cycle gives 7.2 nA a ps of error against 18.2 uA of DC net current.
        verdict = correction.judge(read("ff"), CYCLES)
        self.assertEqual(failing(verdict), {"gain"})
        for figure, printed, unit in (("charge_difference", 0.2870, FC), ("gain_bound", 0.3607, FC),
                                      ("static", 0.0596, FC), ("drift", -0.0235, FC), ("charge_bound", 0.9097, FC),
                                      ("lock_point", -11.90, PS)):
            with self.subTest(figure=figure):
                self.assertAlmostEqual(getattr(verdict, figure) / unit, printed, delta=0.00006 if unit == FC else 0.006)

    def test_reversed_pump_fails(self):
        record = read("tt")
        for run in record.runs:
            run.charges[:] = -run.charges
        verdict = correction.judge(record, CYCLES)
        self.assertFalse(verdict.ok)
        self.assertIn("sign", failing(verdict))

    def test_common_charge_of_a_dead_main_sink_fails(self):
        record = read("tt")
        for run in record.runs:
            run.charges[:] = run.charges + 1.87 * FC
        self.assertEqual(failing(correction.judge(record, CYCLES)), {"static", "drift", "lock_point"})


# ------------------------------------------------------------------------------
#  Bounds, from stated numbers
# ------------------------------------------------------------------------------

class Bounds(unittest.TestCase):

    def test_balanced_pair_passes(self):
        verdict = correction.judge(made((0.3 * FC, -0.3 * FC)), CYCLES)
        self.assertTrue(verdict.ok, verdict.failures)
        self.assertAlmostEqual(verdict.lock_point / PS, 0.0, delta=1e-9)

    def test_gain_at_half_of_i_eff(self):
        # bound 0.5 x 10 uA x 40 ps = 0.2 fC
        for half, expected in ((0.11, True), (0.09, False)):
            with self.subTest(difference=2 * half):
                verdict = correction.judge(made((half * FC, -half * FC)), CYCLES)
                self.assertAlmostEqual(verdict.gain_bound / FC, 0.2, delta=1e-12)
                self.assertEqual(failing(verdict), set() if expected else {"gain"})

    def test_static_charge_within_i_eff_times_50_ps(self):
        for common in (0.45, -0.45, 0.55, -0.55):
            with self.subTest(static=common):
                verdict = correction.judge(made(((0.3 + common) * FC, (-0.3 + common) * FC)), CYCLES)
                self.assertAlmostEqual(verdict.static / FC, common, delta=1e-9)
                self.assertEqual(failing(verdict), {"static"} if abs(common) > 0.5 else set())

    def test_drift_within_i_eff_times_50_ps(self):
        # nine later cycles of both runs carry the charge, so the mean is 0.9 of it
        for later, expected in ((0.5, True), (-0.5, True), (0.6112, False), (-0.6112, False)):
            with self.subTest(later=later):
                verdict = correction.judge(made((0.3 * FC, -0.3 * FC), later * FC), CYCLES)
                self.assertAlmostEqual(verdict.drift / FC, 0.9 * later, delta=1e-9)
                self.assertEqual(failing(verdict), set() if expected else {"drift"})

    def test_lock_point_within_50_ps(self):
        # 0.6 of I_eff, so the lock point leaves 50 ps before the static charge leaves 0.5 fC
        slope = 0.6 * I_EFF
        for point, expected in ((40, True), (-40, True), (60, False), (-60, False)):
            with self.subTest(lock_point=point):
                charges = (slope * (20 - point) * PS, slope * (-20 - point) * PS)
                verdict = correction.judge(made(charges), CYCLES)
                self.assertAlmostEqual(verdict.lock_point / PS, point, delta=1e-6)
                self.assertEqual(failing(verdict), set() if expected else {"lock_point"})

    def test_sign(self):
        for charges, sense in (((-0.3 * FC, 0.3 * FC), 1), ((0.3 * FC, -0.3 * FC), -1)):
            with self.subTest(charges=charges, sense=sense):
                verdict = correction.judge(made(charges, sense=sense), CYCLES)
                self.assertIn("sign", failing(verdict))
                self.assertTrue(verdict.tests["gain"])
        self.assertTrue(correction.judge(made((-0.3 * FC, 0.3 * FC), sense=-1), CYCLES).tests["sign"])

    def test_count(self):
        for counts in ((12, 13), (11, 12)):
            for record in (made((0.3 * FC, -0.3 * FC), counts=counts),
                           swapped(made((0.3 * FC, -0.3 * FC), counts=counts))):
                with self.subTest(counts=counts, first=record.runs[0].name):
                    verdict = correction.judge(record, CYCLES)
                    self.assertEqual(failing(verdict), {"counted"})
        record = made((0.3 * FC, -0.3 * FC))
        record.runs[1].counts[7] = 11
        self.assertEqual(failing(correction.judge(record, CYCLES)), {"counted"})

    def test_start_apart(self):
        for starts, expected in (((22 * PS, -21 * PS), True), ((20 * PS, -15 * PS), False),
                                 ((25 * PS, -20 * PS), False)):
            with self.subTest(starts=starts):
                verdict = correction.judge(made((0.3 * FC, -0.3 * FC), starts=starts), CYCLES)
                self.assertEqual(verdict.tests["started"], expected)

    def test_difference_that_does_not_shrink(self):
        record = made((0.3 * FC, -0.3 * FC))
        for run in record.runs:
            run.errors[:] = run.errors[0]
        self.assertEqual(failing(correction.judge(record, CYCLES)), {"shrinks"})
        record = made((0.3 * FC, -0.3 * FC))
        record.runs[0].errors[-1] = 30 * PS
        self.assertEqual(failing(correction.judge(record, CYCLES)), {"shrinks"})

    def test_same_start_fails(self):
        verdict = correction.judge(made((0.3 * FC, -0.3 * FC), starts=(20 * PS, 20 * PS)), CYCLES)
        self.assertFalse(verdict.ok)
        self.assertTrue({"started", "sign", "lock_point", "shrinks"} <= failing(verdict))


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

class Inputs(unittest.TestCase):

    def test_garbled_runs(self):
        good = made((0.3 * FC, -0.3 * FC)).runs[0]
        cases = {"not finite charge": lambda: correction.Run("early", good.errors, [np.nan] * CYCLES, good.counts),
                 "word": lambda: correction.Run("early", good.errors, ["x"] * CYCLES, good.counts),
                 "no closing error": lambda: correction.Run("early", good.errors[:-1], good.charges, good.counts),
                 "count not whole": lambda: correction.Run("early", good.errors, good.charges, good.counts + 0.5),
                 "missing counts": lambda: correction.Run("early", good.errors, good.charges, []),
                 "no cycles": lambda: correction.Run("early", [0.0], [], []),
                 "two-word name": lambda: correction.Run("early run", good.errors, good.charges, good.counts)}
        for name, build in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(ValueError):
                    build()

    def test_garbled_record(self):
        runs = made((0.3 * FC, -0.3 * FC)).runs
        cases = {"one run": lambda: correction.Record(runs[:1], I_EFF, 12),
                 "three runs": lambda: correction.Record(runs + runs[:1], I_EFF, 12),
                 "same names": lambda: correction.Record((runs[0], runs[0]), I_EFF, 12),
                 "not runs": lambda: correction.Record(([0.0, 1.0], [0.0, 1.0]), I_EFF, 12),
                 "no current": lambda: correction.Record(runs, 0.0, 12),
                 "current not finite": lambda: correction.Record(runs, float("nan"), 12),
                 "ratio": lambda: correction.Record(runs, I_EFF, 13),
                 "sense": lambda: correction.Record(runs, I_EFF, 12, sense=0)}
        for name, build in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(ValueError):
                    build()
        with self.assertRaises(ValueError):
            correction.judge(made((0.3 * FC, -0.3 * FC)), 1)

    def test_round_trip(self):
        record = read("good")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.txt"
            correction.write_record(path, record, "note")
            again = correction.read_record(path)
        for one, other in zip(record.runs, again.runs):
            self.assertEqual(one.name, other.name)
            np.testing.assert_allclose(other.errors, one.errors, rtol=1e-6)
            np.testing.assert_allclose(other.charges, one.charges, rtol=1e-6)
            np.testing.assert_array_equal(other.counts, one.counts)
        self.assertEqual((again.i_eff, again.ratio, again.sense, again.apart),
                         (record.i_eff, record.ratio, record.sense, record.apart))

    def test_garbled_or_missing_file(self):
        text = (CASES / "cycles_good.txt").read_text()
        rows = text.splitlines()
        cases = {"missing current": text.replace("# i_eff_a", "# i_eff"),
                 "missing ratio": text.replace("# ratio =", "# divider ="),
                 "current a word": text.replace("# i_eff_a = 9.910000e-06", "# i_eff_a = high"),
                 "word": text.replace("early 3 ", "early 3 x", 1),
                 "short row": text.replace(" 12\nearly 2", "\nearly 2", 1),
                 "not finite": text.replace("early 4 ", "early 4 nan ", 1).replace("early 4 nan -", "early 4 nan "),
                 "cycle skipped": "\n".join(row for row in rows if not row.startswith("late 5 ")),
                 "no closing row": "\n".join(row for row in rows if not row.startswith("late 10 ")),
                 "half a closing row": text.replace("late 10 ", "late 10 ").replace(" - -", " - 12", 1),
                 "row after closing": text + "early 11 1e-12 1e-16 12\n",
                 "one run": "\n".join(row for row in rows if not row.startswith("late ")),
                 "no runs": "\n".join(row for row in rows if row.startswith("#"))}
        with tempfile.TemporaryDirectory() as folder:
            for name, body in cases.items():
                with self.subTest(case=name):
                    self.assertNotEqual(body, text)
                    path = Path(folder) / "record.txt"
                    path.write_text(body)
                    with self.assertRaises(ValueError):
                        correction.read_record(path)
            with self.assertRaises(ValueError):
                correction.read_record(Path(folder) / "absent.txt")


# ------------------------------------------------------------------------------
#  Record from a run's traces
# ------------------------------------------------------------------------------

class CycleRun(unittest.TestCase):
    PERIOD = 20 * NS
    FIRST = 100 * NS

    def traces(self, offset, charges, pulse=100 * PS):
        """Pump current pulses of the given charges after each feedback edge, placed between time
        points, reference edges offset before the feedback edges, and 12 ring edges a period."""
        time = np.arange(0, self.FIRST + 11 * self.PERIOD, 10 * PS)
        current = np.zeros(time.size)
        for cycle, charge in enumerate(charges):
            start = self.FIRST + cycle * self.PERIOD + 5 * PS
            current[(time >= start) & (time < start + pulse)] = charge / pulse
        frames = self.FIRST + self.PERIOD * np.arange(-3, 11)
        ring = (frames[:, None] + self.PERIOD / 12 * np.arange(12)[None, :]).ravel()
        return time, current, frames - offset, frames, ring

    def test_known_answer(self):
        charges = 0.4 * FC * 0.8 ** np.arange(CYCLES)
        time, current, ref, fb, ring = self.traces(20 * PS, charges)
        run = correction.cycle_run("early", time, current, ref, fb, ring, self.FIRST, CYCLES, self.PERIOD)
        np.testing.assert_allclose(run.errors / PS, np.full(CYCLES + 1, 20.0), atol=1e-6)
        np.testing.assert_allclose(run.charges, charges, rtol=1e-9)
        np.testing.assert_array_equal(run.counts, np.full(CYCLES, 12))

    def test_swapped_edges_change_the_sign(self):
        time, current, ref, fb, ring = self.traces(20 * PS, np.zeros(CYCLES))
        forward = correction.cycle_run("a", time, current, ref, fb, ring, self.FIRST, CYCLES, self.PERIOD)
        backward = correction.cycle_run("b", time, current, fb, ref, ring, self.FIRST, CYCLES, self.PERIOD)
        np.testing.assert_allclose(forward.errors, -backward.errors, atol=1e-18)
        self.assertGreater(forward.errors[0], 0)

    def test_missing_ring_edge(self):
        time, current, ref, fb, ring = self.traces(0.0, np.zeros(CYCLES))
        ring = np.delete(ring, 3 * 12 + 40)
        run = correction.cycle_run("early", time, current, ref, fb, ring, self.FIRST, CYCLES, self.PERIOD)
        self.assertEqual(list(run.counts), [12] * 3 + [11] + [12] * 6)

    def test_cut_short(self):
        time, current, ref, fb, ring = self.traces(0.0, np.zeros(CYCLES))
        cases = {"reference edges": (time, current, ref[:-2], fb),
                 "feedback edges": (time, current, ref, fb[:-2]),
                 "end": (time[time < self.FIRST + 9.5 * self.PERIOD], current[time < self.FIRST + 9.5 * self.PERIOD],
                         ref, fb)}
        for name, (cut_time, cut_current, cut_ref, cut_fb) in cases.items():
            with self.subTest(case=name):
                with self.assertRaisesRegex(ValueError, "needed|before its last cycle"):
                    correction.cycle_run("early", cut_time, cut_current, cut_ref, cut_fb, ring, self.FIRST,
                                         CYCLES, self.PERIOD)


if __name__ == "__main__":
    unittest.main()
