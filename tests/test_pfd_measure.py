# ==============================================================================
#  test_pfd_measure.py      pfd bench measurement on known pulses
# ==============================================================================

import re
import tempfile
import unittest
from pathlib import Path

from spora import ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pfd.sp"
CASES = Path(__file__).resolve().parent / "cases"

FIGURE = re.compile(r"^(reset_delay_ps|swing_pct|net_zero_ps|net_plus20_ps|net_minus20_ps)\s*=\s*(\S+)$", re.M)


def control_block():
    """The bench's own .control block, so the test runs the code that the bench runs."""
    text = BENCH.read_text()
    start = text.index("\n.control\n") + 1
    end = text.index("\n.endc\n", start) + len("\n.endc")
    return text[start:end]


def case_deck(path):
    """A case's sources with the bench's measurement put in ahead of .end."""
    text = Path(path).read_text()
    if not text.rstrip().endswith("\n.end"):
        raise ValueError(f"{Path(path).name} does not end with .end")
    return text.rstrip()[:-len(".end")] + control_block() + "\n\n.end\n"


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


class KnownPulses(unittest.TestCase):

    def run_case(self, name):
        with tempfile.TemporaryDirectory() as folder:
            return figures(ngspice.run(case_deck(CASES / f"{name}.sp"), folder, name))

    def check(self, found, expected):
        self.assertEqual(sorted(found), sorted(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, delta=0.05, msg=name)

    def test_up_wider_and_dn_lower(self):
        self.check(self.run_case("pfd_pulses"),
                   {"reset_delay_ps": 180, "swing_pct": 90, "net_zero_ps": 10,
                    "net_plus20_ps": 22, "net_minus20_ps": -25})

    def test_up_narrower_and_up_lower(self):
        self.check(self.run_case("pfd_pulses_swapped"),
                   {"reset_delay_ps": 160, "swing_pct": 90, "net_zero_ps": -15,
                    "net_plus20_ps": 18, "net_minus20_ps": -21})


class BrokenPulses(unittest.TestCase):

    def check_refused(self, name):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice.SimulationError):
                ngspice.run(case_deck(CASES / f"{name}.sp"), folder, name)
            log = (Path(folder) / f"{name}.log").read_text()
        self.assertIn("pfd: cycle 0 has no full up and dn pulse", log)
        self.assertIn("pfd: no figures", log)
        self.assertEqual(figures(log), {})

    def test_missing_dn_pulse(self):
        self.check_refused("pfd_pulses_missing")

    def test_up_high_before_the_edge(self):
        self.check_refused("pfd_pulses_early")


class BenchText(unittest.TestCase):

    def test_control_block_found(self):
        block = control_block()
        self.assertTrue(block.startswith(".control\n"))
        self.assertTrue(block.endswith(".endc"))
        self.assertIn("let net_zero_ps", block)

    def test_case_without_end(self):
        with tempfile.TemporaryDirectory() as folder:
            case = Path(folder) / "pfd_no_end.sp"
            case.write_text("no end\nv1 a 0 1\n")
            with self.assertRaisesRegex(ValueError, "does not end with .end"):
                case_deck(case)


if __name__ == "__main__":
    unittest.main()
