# ==============================================================================
#  test_ngspice.py          batch runner: good deck, broken deck, no corner
# ==============================================================================

import os
import tempfile
import unittest
from unittest import mock

from spora import ngspice

GOOD = """* divider
v1 in 0 1.2
r1 in out 1k
r2 out 0 3k
.control
op
print v(out)
.endc
.end
"""

BROKEN = """* divider with a missing model
v1 in 0 1.2
x1 in out nokit_resistor
.control
op
.endc
.end
"""


class Runs(unittest.TestCase):

    def test_good_deck_returns_its_log(self):
        with tempfile.TemporaryDirectory() as folder:
            log = ngspice.run(GOOD, folder, "good")
        self.assertRegex(log, r"v\(out\) = 9\.0+e-01")

    def test_broken_deck_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice.SimulationError):
                ngspice.run(BROKEN, folder, "broken")

    def test_corner_needs_signoff(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(ngspice.SimulationError):
                ngspice.corner()


if __name__ == "__main__":
    unittest.main()
