# ==============================================================================
#  test_bench_measures.py   known answers of the benches' own measurements
# ==============================================================================
# Each test takes the measurement text out of a bench (its .control block, or
# its .meas cards) and runs it on a deck of sources from tests/cases, whose
# nodes carry the bench's names. The bench files are read as they stand, so
# the tests run the very text that signoff runs.

import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from spora import ringnoise

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.M)
ERROR = re.compile(r"^\s*error\b", re.M | re.I)


# ------------------------------------------------------------------------------
#  Decks and runs
# ------------------------------------------------------------------------------

def control_block(bench):
    """The bench's .control block, .control to .endc, exactly as written."""
    text = (BENCHES / f"{bench}.sp").read_text()
    blocks = re.findall(r"^\.control\b.*?^\.endc\b[^\n]*\n", text, re.M | re.S | re.I)
    if len(blocks) != 1:
        raise ValueError(f"{bench}.sp holds {len(blocks)} .control blocks, one expected")
    return blocks[0]


def measure_cards(bench):
    """The bench's .meas cards with their continuation lines."""
    cards, taking = [], False
    for line in (BENCHES / f"{bench}.sp").read_text().splitlines():
        if re.match(r"\.meas(ure)?\b", line, re.I):
            cards.append(line)
            taking = True
        elif taking and line.startswith("+"):
            cards.append(line)
        else:
            taking = False
    if not cards:
        raise ValueError(f"{bench}.sp holds no .meas card")
    return "\n".join(cards) + "\n"


def case_deck(case, **params):
    """A deck of tests/cases with some of its .param values replaced."""
    text = (CASES / case).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^(\.param\s+{name}\s*=\s*)(?:\{{[^}}]*\}}|\S+)", lambda match: match[1] + str(value), text,
                              flags=re.M)
        if count != 1:
            raise ValueError(f"{case} holds no .param {name}")
    return text


def with_measures(deck, measures):
    """The deck with the measurement text put in before its .end."""
    body, count = re.subn(r"^\.end\s*\Z", "", deck, flags=re.M)
    if count != 1:
        raise ValueError("the case deck does not end in .end")
    return body + measures + ".end\n"


class Run:
    """One ngspice batch run of a deck, with the figures that it printed."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        (self.folder / "case.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=self.folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.code = done.returncode
        self.log = done.stdout
        self.figures = {}
        for name, value in FIGURE.findall(self.log):
            self.figures.setdefault(name, []).append(float(value))

    def values(self, name):
        return self.figures.get(name, [])

    def value(self, name):
        found = self.values(name)
        if len(found) != 1:
            raise AssertionError(f"{name} printed {len(found)} times, once expected:\n{self.log[-3000:]}")
        return found[0]


class BenchCase(unittest.TestCase):
    """A case deck run under one bench's measurements."""

    bench = None
    case = None

    def measures(self):
        return control_block(self.bench)

    def simulate(self, case=None, **params):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        return Run(with_measures(case_deck(case or self.case, **params), self.measures()), folder.name)

    def clean(self, run):
        """A run that must give its figures: no ngspice error on the way."""
        self.assertEqual(run.code, 0, run.log[-3000:])
        self.assertIsNone(ERROR.search(run.log), run.log[-3000:])
        return run

    def assertNear(self, run, name, expected, tolerance):
        self.assertLessEqual(abs(run.value(name) - expected), tolerance,
                             f"{name} = {run.value(name)}, {expected} expected")

    def assertAbsent(self, run, name):
        self.assertEqual(run.values(name), [], f"{name} given for a record that must fail")


class Measurements(unittest.TestCase):

    def test_every_bench_gives_its_measurements(self):
        for bench in ("vco", "ring", "pwd", "divider", "bias", "powerdown", "lpf"):
            block = control_block(bench)
            self.assertTrue(block.startswith(".control") and block.rstrip().endswith(".endc"), bench)
        self.assertIn(".meas tran status_code", measure_cards("ctrl_cosim"))

    def test_missing_bench_or_block_fails(self):
        with self.assertRaises(OSError):
            control_block("nokit")
        with self.assertRaisesRegex(ValueError, "no .meas card"):
            measure_cards("vco")
        with self.assertRaisesRegex(ValueError, "no .param nokit"):
            case_deck("ring_phases.sp", nokit=1)


# ------------------------------------------------------------------------------
#  Ring: phase spacing
# ------------------------------------------------------------------------------

EIGHTH_594 = 1e12 / 594e6 / 8


class RingSpacing(BenchCase):
    bench = "ring"
    case = "ring_phases.sp"

    def assertSpacings(self, run, errors, eighth=EIGHTH_594):
        """Spacing p of both cycles against its eighth of the period plus errors[p] (ps)."""
        for cycle in (0, 1):
            for phase in range(8):
                self.assertNear(run, f"spacing_c{cycle}_p{phase}_ps", eighth + errors.get(phase, 0), 0.01)

    def test_even_phases_read_no_error(self):
        # 594 MHz: against the 600 MHz target the eighths would read 2.1 ps off
        run = self.clean(self.simulate(shift=0))
        self.assertNear(run, "spacing_error_ps", 0, 0.01)
        self.assertNear(run, "freq_mhz", 594, 0.01)
        self.assertEqual(run.value("settled"), 1)

    def test_one_phase_late(self):
        run = self.clean(self.simulate(moved=3, shift="7p"))
        self.assertNear(run, "spacing_error_ps", 7, 0.01)
        self.assertSpacings(run, {2: 7, 3: -7})

    def test_one_phase_early(self):
        run = self.clean(self.simulate(moved=5, shift="-7p"))
        self.assertNear(run, "spacing_error_ps", 7, 0.01)
        self.assertSpacings(run, {4: -7, 5: 7})

    def test_phase_zero_moved(self):
        run = self.clean(self.simulate(moved=0, shift="7p"))
        self.assertNear(run, "spacing_error_ps", 7, 0.01)
        self.assertSpacings(run, {7: 7, 0: -7})

    def test_worst_of_two_in_both_orders(self):
        run = self.clean(self.simulate(moved=2, shift="7p", second=5, other="3p"))
        self.assertNear(run, "spacing_error_ps", 7, 0.01)
        self.assertSpacings(run, {1: 7, 2: -7, 4: 3, 5: -3})
        run = self.clean(self.simulate(moved=2, shift="3p", second=5, other="7p"))
        self.assertNear(run, "spacing_error_ps", 7, 0.01)
        self.assertSpacings(run, {1: 3, 2: -3, 4: 7, 5: -7})

    def test_trim_from_whichever_phase_leads(self):
        # ph0 rises first after 3 ns with a 0.3 ns start, ph4 with 1 ns
        for start in ("0.3n", "1n"):
            run = self.clean(self.simulate(start=start))
            self.assertNear(run, "freq_start_mhz", 594, 0.01)
            self.assertNear(run, "vctrl_trim", 0.6 + 6e6 / 450e6, 1e-5)

    def test_trim_slope_by_corner(self):
        for vdd, slope in ((1.14, 280e6), (1.26, 570e6)):
            run = self.clean(self.simulate(vdd=vdd))
            self.assertNear(run, "vctrl_trim", 0.6 + 6e6 / slope, 1e-5)

    def test_missing_phase_fails(self):
        run = self.simulate(dead=5)
        self.assertEqual(run.value("settled"), 0)
        self.assertAbsent(run, "spacing_error_ps")

    def test_record_cut_short_fails(self):
        run = self.simulate(stop="8n")
        self.assertEqual(run.value("settled"), 0)
        self.assertAbsent(run, "spacing_error_ps")

    def test_missed_trim_fails(self):
        run = self.clean(self.simulate(freq="612e6", shift=0))
        self.assertNear(run, "freq_mhz", 612, 0.01)
        self.assertEqual(run.value("settled"), 0)
        self.assertAbsent(run, "spacing_error_ps")

    def test_drifting_ring_fails(self):
        run = self.clean(self.simulate("ring_drifting.sp", drift=0.015))
        self.assertNear(run, "drift_pct", 1.5, 0.05)
        self.assertEqual(run.value("settled"), 0)
        self.assertAbsent(run, "spacing_error_ps")

    def test_slow_drift_passes(self):
        run = self.clean(self.simulate("ring_drifting.sp", drift=0.005))
        self.assertNear(run, "drift_pct", 0.5, 0.05)
        self.assertEqual(run.value("settled"), 1)
        self.assertLess(run.value("spacing_error_ps"), 1)


# ------------------------------------------------------------------------------
#  Oscillator: tuning curves, range, overlap, gain
# ------------------------------------------------------------------------------

BANDS = {0: (350, 400, 460), 1: (420, 480, 545), 2: (500, 570, 650), 3: (590, 670, 770)}


def table(bands):
    return {f"f{band}{step}": frequency for band, row in bands.items() for step, frequency in enumerate(row)}


class OscillatorBands(BenchCase):
    bench = "vco"
    case = "vco_bands.sp"

    def test_tuning_curves(self):
        run = self.clean(self.simulate())
        for band, row in BANDS.items():
            for step, frequency in enumerate(row):
                self.assertNear(run, f"f_b{band}_v{step}", frequency, 1e-4 * frequency)
            self.assertNear(run, f"kvco_b{band}_mhz_per_v", (row[2] - row[0]) / 0.5, 0.05)
            self.assertNear(run, f"kvco_b{band}_low_mhz_per_v", (row[1] - row[0]) / 0.25, 0.1)
            self.assertNear(run, f"kvco_b{band}_high_mhz_per_v", (row[2] - row[1]) / 0.25, 0.1)
        self.assertNear(run, "fmin_mhz", 350, 0.01)
        self.assertNear(run, "fmax_mhz", 770, 0.02)
        self.assertNear(run, "overlap_pct", 9.0, 0.005)
        self.assertNear(run, "kvco_ratio", 360 / 220, 0.001)
        self.assertEqual(run.value("unsettled_points"), 0)
        self.assertEqual(run.value("overrun_points"), 0)

    def test_least_overlap_at_every_pair(self):
        # least at bands 0 and 1, 1 and 2 (the table), 2 and 3, and a gap
        for change, least in (({"f10": 425}, 100 * 35 / 425), ({}, 9.0), ({"f30": 600}, 100 * 50 / 600),
                              ({"f20": 560}, 100 * (545 - 560) / 560)):
            run = self.clean(self.simulate(**change))
            self.assertNear(run, "overlap_pct", least, 0.005)

    def test_gain_ratio_in_both_orders(self):
        falling = {0: (330, 410, 510), 1: (470, 540, 600), 2: (560, 620, 680), 3: (640, 695, 750)}
        run = self.clean(self.simulate(**table(falling)))
        self.assertNear(run, "kvco_b0_mhz_per_v", 360, 0.05)
        self.assertNear(run, "kvco_b3_mhz_per_v", 220, 0.05)
        self.assertNear(run, "kvco_ratio", 360 / 220, 0.001)
        self.assertNear(run, "overlap_pct", 100 * 40 / 640, 0.005)

    def test_falling_band_gives_no_gain_ratio(self):
        for band in (0, 3):
            falling = dict(BANDS)
            falling[band] = BANDS[band][::-1]
            run = self.clean(self.simulate(**table(falling)))
            self.assertNear(run, f"kvco_b{band}_mhz_per_v", -(BANDS[band][2] - BANDS[band][0]) / 0.5, 0.05)
            self.assertAbsent(run, "kvco_ratio")
        falling = {band: row[::-1] for band, row in BANDS.items()}
        self.assertAbsent(self.clean(self.simulate(**table(falling))), "kvco_ratio")

    def test_lock_point(self):
        # band 1 is the lowest whose top reaches 531.25 MHz; x solves
        # 480 + 62.5 x + 2.5 x^2 = 500 on the band's parabola
        place = 2 * 20 / (62.5 + math.sqrt(62.5 ** 2 + 4 * 2.5 * 20))
        run = self.clean(self.simulate())
        self.assertEqual(run.value("lock_band"), 1)
        self.assertNear(run, "lock_vctrl_v", 0.35 + 0.25 * (1 + place), 1e-4)
        self.assertNear(run, "kvco_lock_mhz_per_v", (62.5 + 5 * place) / 0.25, 0.05)

    def test_lock_point_in_a_higher_band(self):
        run = self.clean(self.simulate(f12=530, f20=490))
        self.assertEqual(run.value("lock_band"), 2)
        self.assertNear(run, "lock_vctrl_v", 0.35 + 0.25 * 0.125, 1e-4)
        self.assertNear(run, "kvco_lock_mhz_per_v", 320, 0.2)

    def noise_gain(self, run):
        names, values = ringnoise.read_raw(run.folder / "noise.raw")
        return values[:, names.index("kvco_hz_per_v")]

    def test_noise_gain_in_hz(self):
        run = self.clean(self.simulate())
        gain = self.noise_gain(run)
        self.assertTrue(all(abs(gain / 1e6 - run.value("kvco_lock_mhz_per_v")) < 1e-3))

    def test_no_band_reaches(self):
        # 500 MHz lies inside band 3, but the search would pick no band
        low = {0: (300, 320, 340), 1: (330, 350, 370), 2: (360, 380, 400), 3: (390, 450, 520)}
        run = self.clean(self.simulate(**table(low)))
        self.assertRegex(run.log, "no band reaches 531.25 MHz")
        self.assertTrue(all(self.noise_gain(run) == 0))

    def test_lock_point_outside_the_band(self):
        run = self.clean(self.simulate(f10=510, f11=530))
        self.assertEqual(run.value("lock_band"), 1)
        self.assertRegex(run.log, "500 MHz lies outside the chosen band")
        self.assertTrue(all(self.noise_gain(run) == 0))

    def test_unsettled_point(self):
        # band 1 middle rises by 60 MHz over its last 7 ns
        run = self.clean(self.simulate(chirp=60, tb="t5"))
        self.assertEqual(run.value("unsettled_points"), 1)
        self.assertGreater(run.value("settle_b1_r1_pct"), 3)
        self.assertEqual(run.value("overrun_points"), 0)

    def test_stopped_point_overruns(self):
        # the edges come from the next point, which the overrun count shows
        run = self.clean(self.simulate(f11=0))
        self.assertEqual(run.value("overrun_points"), 1)

    def test_record_cut_short_fails(self):
        run = self.simulate(stop="{t12-4n}")
        self.assertEqual(run.value("unsettled_points"), 1)
        self.assertEqual(run.value("overrun_points"), 1)
        self.assertLess(run.value("fmax_mhz"), 1)


class OscillatorNoise(BenchCase):
    bench = "vco"
    case = "vco_bands.sp"

    def post(self, folder):
        return subprocess.run([sys.executable, str(BENCHES / "vco_noise.py")], cwd=ROOT,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder)), stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    def test_resistor_divider(self):
        # Each 1 kOhm resistor gives kT * 1 kOhm at vbn, 4 kT * 1 kOhm at
        # vctrl, carried by the lock point's gain.
        run = self.clean(self.simulate())
        gain = run.value("kvco_lock_mhz_per_v") * 1e6
        each = 10 * math.log10(4 * 1.380649e-23 * 300.15 * 1e3 * gain ** 2 / (2 * 1e6 ** 2))
        done = self.post(run.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = dict((name, float(value)) for name, value in FIGURE.findall(done.stdout))
        self.assertAlmostEqual(printed["ring_l1mhz_filter_dbc"], each, delta=0.02)
        self.assertAlmostEqual(printed["ring_l1mhz_band_legs_dbc"], each, delta=0.02)
        self.assertAlmostEqual(printed["ring_l1mhz_bias_dbc"], each + 10 * math.log10(2), delta=0.02)
        self.assertAlmostEqual(each, -122.64, delta=0.01)

    def test_no_lock_point_gives_no_estimate(self):
        low = {0: (300, 320, 340), 1: (330, 350, 370), 2: (360, 380, 400), 3: (390, 450, 520)}
        run = self.simulate(**table(low))
        done = self.post(run.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertNotRegex(done.stdout, "ring_l1mhz")

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.post(folder).returncode, 1)


# ------------------------------------------------------------------------------
#  PWD: quiet and wide thresholds
# ------------------------------------------------------------------------------

class DetectorThresholds(BenchCase):
    bench = "pwd"
    case = "pwd_stub.sp"

    def test_thresholds_reference_leading_first(self):
        # brackets 50 to 150 and 150 to 350 ps, three halvings
        run = self.clean(self.simulate())
        self.assertEqual(run.values("quiet_threshold_ps"), [93.75, 118.75])
        self.assertEqual(run.values("wide_threshold_ps"), [287.5, 337.5])
        self.assertEqual(run.values("quiet_0ps") + run.values("wide_0ps"), [1, 0])
        self.assertEqual(run.values("quiet_50ps") + run.values("wide_50ps"), [1, 1, 0, 0])
        self.assertEqual(run.values("quiet_150ps"), [0, 0])
        self.assertEqual(run.values("wide_350ps"), [1, 1])
        self.assertEqual(run.value("late_cycles"), 0)

    def test_thresholds_feedback_leading_first(self):
        run = self.clean(self.simulate(quiet_lead=120, quiet_lag=93, wide_lead=330, wide_lag=290))
        self.assertEqual(run.values("quiet_threshold_ps"), [118.75, 93.75])
        self.assertEqual(run.values("wide_threshold_ps"), [337.5, 287.5])

    def test_late_outputs_are_counted(self):
        # 3 ns late, the reading 2 ns after the edge still shows the cleared
        # state, which differs at +-150 and +-350 ps
        run = self.clean(self.simulate(late="3n"))
        self.assertEqual(run.value("late_cycles"), 4)
        self.assertEqual(run.values("quiet_threshold_ps"), [93.75, 118.75])

    def test_wide_threshold_beyond_its_bracket_fails(self):
        for side in ("wide_lag", "wide_lead"):
            run = self.clean(self.simulate(**{side: 420}))
            self.assertAbsent(run, "wide_threshold_ps")
            self.assertEqual(len(run.values("quiet_threshold_ps")), 2)

    def test_wide_threshold_below_its_bracket_fails(self):
        run = self.clean(self.simulate(wide_lead=140))
        self.assertAbsent(run, "wide_threshold_ps")

    def test_quiet_threshold_outside_its_bracket_fails(self):
        for change in ({"quiet_lead": 40}, {"quiet_lag": 160}):
            run = self.clean(self.simulate(**change))
            self.assertAbsent(run, "quiet_threshold_ps")
            self.assertEqual(len(run.values("wide_threshold_ps")), 2)

    def test_dead_quiet_output_fails(self):
        run = self.clean(self.simulate(quiet_lead=-1))
        self.assertEqual(run.values("quiet_0ps"), [0])
        self.assertAbsent(run, "quiet_threshold_ps")


# ------------------------------------------------------------------------------
#  Divider: count and ratio
# ------------------------------------------------------------------------------

class DividerCount(BenchCase):
    bench = "divider"
    case = "divider_stub.sp"

    def test_every_ratio(self):
        run = self.clean(self.simulate())
        self.assertNear(run, "ring_top_mhz", 820, 0.01)
        self.assertNear(run, "drive_swing_v", 0.25, 0.001)
        self.assertNear(run, "drive_common_v", 0.75, 0.001)
        for n in range(8, 13):
            for suffix in ("fast", "slow"):
                self.assertNear(run, f"ratio_n{n}_{suffix}", n, 1e-4)
                self.assertNear(run, f"worst_period_n{n}_{suffix}", 0, 1e-4)
        self.assertLess(run.value("ratio_error"), 1e-4)
        self.assertEqual(run.value("max_count_error"), 0)

    def test_worst_miscount_in_both_orders(self):
        for counts, worst in (({"count9": 10, "count11": 9}, 11), ({"count9": 7, "count11": 12}, 9)):
            run = self.clean(self.simulate(**counts))
            self.assertNear(run, f"worst_period_n{worst}_fast", 2, 1e-3)
            self.assertNear(run, f"worst_period_n{worst}_slow", 2, 1e-3)
            self.assertNear(run, "ratio_error", 2, 1e-3)
            self.assertEqual(run.value("max_count_error"), 2)
        run = self.clean(self.simulate(count9=10))
        self.assertNear(run, "ratio_n9_fast", 10, 1e-4)
        self.assertEqual(run.value("max_count_error"), 1)

    def test_missing_edges_fail(self):
        run = self.simulate(dead=10)
        self.assertEqual(run.value("max_count_error"), 10)
        self.assertNear(run, "ratio_error", 10, 1e-6)

    def test_stopped_ring_fails(self):
        run = self.simulate(stopped=1)
        self.assertGreater(run.value("max_count_error"), 0)
        self.assertGreater(run.value("ratio_error"), 1)


# ------------------------------------------------------------------------------
#  Bias: start-up time
# ------------------------------------------------------------------------------
# The supply reaches 99.9 % at 99.9 ns. The ring's swing crosses 80 % of its
# peak 9 ps into the first square edge after ring_at.

class BiasStartup(BenchCase):
    bench = "bias"
    case = "bias_startup.sp"

    def startup(self, run, bias_ns, ring_ns):
        self.assertNear(run, "bias_settle_us", (bias_ns - 99.9) / 1e3, 1e-4)
        self.assertNear(run, "ring_start_us", (ring_ns - 99.9) / 1e3, 1e-5)
        self.assertNear(run, "startup_us", (max(bias_ns, ring_ns) - 99.9) / 1e3, 1e-4)
        self.assertEqual(run.value("settled"), 1)

    def test_ring_last(self):
        run = self.clean(self.simulate())
        self.startup(run, 195, 202.009)
        self.assertNear(run, "tail_ua", 100, 0.01)
        self.assertNear(run, "window_us", (160 - 99.9) / 1e3, 1e-4)

    # The drift window ends 200 ns before the record does, so a tail that
    # steps after 220 ns needs a longer record.
    def test_bias_last(self):
        self.startup(self.clean(self.simulate(tail_at="250n", tend="500n")), 250, 202.009)
        self.startup(self.clean(self.simulate(ring_at="301.5n")), 195, 302.009)

    def test_later_of_tail_and_reference(self):
        self.startup(self.clean(self.simulate(tail_at="195n", ref_at="230n")), 230, 202.009)
        self.startup(self.clean(self.simulate(tail_at="230n", ref_at="195n", tend="500n")), 230, 202.009)

    def test_settling_tail_gives_its_time(self):
        # 12 % low at 195 ns, tau 5 ns: within 5 % after 5 ns x ln(2.4), and
        # settled long before the drift window
        self.startup(self.clean(self.simulate(settle=0.12, tau="5n")), 195 + 5 * math.log(2.4), 202.009)

    def assertVoid(self, run):
        self.assertEqual(run.value("settled"), 0)
        self.assertAbsent(run, "startup_us")

    def test_drifting_tail_fails(self):
        self.assertVoid(self.simulate(creep=0.02))

    def test_tail_settling_through_the_filter_fails(self):
        # 12 % low with the reference filter's 1.6 us: 10 % low at the end,
        # drifting 0.16 % over the 200 ns that the bench compares
        self.assertVoid(self.simulate(settle=0.12, tau="1.6u"))
        self.assertVoid(self.simulate(settle=0.03, tau="3.1u"))

    def test_rippling_bias_fails(self):
        self.assertVoid(self.simulate(ripple=0.1))

    def test_late_window_fails(self):
        self.assertVoid(self.simulate(window_at="380n"))

    def test_record_cut_short_fails(self):
        self.assertVoid(self.simulate(tend="260n"))

    def test_stopped_ring_fails(self):
        for dead in (1, 2):
            self.assertVoid(self.simulate(dead=dead))


# ------------------------------------------------------------------------------
#  Power-down: supply current
# ------------------------------------------------------------------------------

class PowerdownCurrent(BenchCase):
    bench = "powerdown"
    case = "powerdown_load.sp"

    def test_steady_and_pulsed_load(self):
        run = self.clean(self.simulate())
        self.assertNear(run, "current_ua", 30.05, 0.01)
        self.assertEqual(run.value("unsettled"), 0)

    def test_creep_inside_the_bound(self):
        # 20 uA creeping 3 % over 400 ns: 20.15 and 20.45 uA in the two windows
        run = self.clean(self.simulate(creep=0.03))
        self.assertNear(run, "drift_pct", 100 * 0.3 / 30.5, 1e-3)
        self.assertNear(run, "current_ua", 30.5, 0.01)

    def test_drifting_current_fails(self):
        run = self.clean(self.simulate(creep=0.05))
        self.assertNear(run, "drift_pct", 100 * 0.5 / 30.8, 1e-3)
        self.assertEqual(run.value("unsettled"), 1)
        self.assertAbsent(run, "current_ua")

    def test_record_cut_short_fails(self):
        run = self.simulate(stop="480n")
        self.assertEqual(run.value("unsettled"), 1)
        self.assertAbsent(run, "current_ua")


# ------------------------------------------------------------------------------
#  Loop filter: R, C1, C2, preset levels and settling
# ------------------------------------------------------------------------------

def admittance_c1(r, c1, c2, frequency=1e4):
    """C1 as the bench reads it: the admittance at 10 kHz over omega, less C2."""
    omega = 2 * math.pi * frequency
    admittance = 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))
    return admittance.imag / omega - c2


class FilterValues(BenchCase):
    bench = "lpf"
    case = "lpf_filter.sp"

    def test_known_filter(self):
        run = self.clean(self.simulate())
        self.assertNear(run, "r_narrow_kohm", 10, 1e-4)
        self.assertNear(run, "r_wide_kohm", 10 * 3.5 / 13.5, 1e-4)
        self.assertNear(run, "c1_pf", admittance_c1(10e3, 60e-12, 4e-12) * 1e12, 1e-3)
        self.assertNear(run, "c2_pf", 4, 1e-4)
        for name, level in (("v_bottom", 0.35), ("v_middle", 0.6), ("v_top", 0.85), ("v_level3", 0.62)):
            self.assertNear(run, name, level, 1e-6)

    def test_slower_step_in_both_orders(self):
        # 1 % of the level: 0.0035 V of 0.5 V going down, 0.0085 V going up
        down, up = math.log(0.5 / 0.0035), math.log(0.5 / 0.0085)
        run = self.clean(self.simulate())
        self.assertNear(run, "preset_settle_us", down * 2e3 * 64e-12 * 1e6, 1e-3)
        run = self.clean(self.simulate(rup="4k"))
        self.assertNear(run, "preset_settle_us", up * 4e3 * 64e-12 * 1e6, 1e-3)

    def test_unsettled_preset_fails(self):
        for change in ({"rdown": "7k"}, {"rup": "20k"}):
            run = self.simulate(**change)
            self.assertAbsent(run, "preset_settle_us")


# ------------------------------------------------------------------------------
#  Controller co-simulation: times and codes
# ------------------------------------------------------------------------------

class ControllerOutputs(BenchCase):
    bench = "ctrl_cosim"
    case = "ctrl_outputs.sp"

    def measures(self):
        return measure_cards(self.bench)

    def test_times(self):
        run = self.clean(self.simulate())
        for name, ns in (("power_up_ns", 300), ("preset_end_ns", 1300), ("pump_start_ns", 2255),
                         ("lock_time_ns", 2895), ("narrow_time_ns", 2915), ("loss_time_ns", 3135),
                         ("wide_time_ns", 3140)):
            self.assertNear(run, name, ns + 0.025, 0.01)

    def test_codes_in_both_bit_orders(self):
        for codes, expected in (({"code_a": 1, "code_b": 0}, (2, 1, 6, 1, 0, 0x2d)),
                                ({"code_a": 0, "code_b": 1}, (1, 2, 3, 2, 1, 0xb4))):
            run = self.clean(self.simulate(**codes))
            for name, value in zip(("level_code", "band_code", "div_code", "scale_code", "cal_fail_code",
                                    "status_code"), expected):
                self.assertEqual(run.value(name), value, name)

    def test_lock_that_never_rises_fails(self):
        run = self.simulate(lock=0)
        self.assertAbsent(run, "lock_time_ns")
        self.assertAbsent(run, "loss_time_ns")
        self.assertNear(run, "narrow_time_ns", 2915.025, 0.01)


if __name__ == "__main__":
    unittest.main()
