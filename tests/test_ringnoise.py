# ==============================================================================
#  test_ringnoise.py        bias-chain phase noise with known answers
# ==============================================================================

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from spora import ringnoise

FREQUENCY = np.array([1e5, 1e6, 1e7])


def write_raw(path, vectors):
    """An ASCII ngspice raw file of one real plot from {name: values}."""
    names = list(vectors)
    lines = ["Title: ring noise case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def record(reference=1e-9, vctrl_leg=2e-9, gain=4e8, transfer=0.5):
    """Vectors of a .noise run with one reference device and one vctrl-leg device."""
    flat = np.ones_like(FREQUENCY)
    output = math.hypot(reference, vctrl_leg)
    return {
        "frequency": FREQUENCY,
        "onoise_spectrum": output * flat,
        "inoise_spectrum": output / transfer * flat,
        "kvco_hz_per_v": gain * flat,
        "onoise_n.xbias.xmp1.nsg13_lv_pmos": reference * flat,
        "onoise_n.xbias.xmp1.nsg13_lv_pmos_flicker": 0.8 * reference * flat,
        "onoise_n.xclock.xring.xbias.xrv.nr1": vctrl_leg * flat,
        "onoise_n.xclock.xring.xbias.xrv.nr1_body thermal noise": vctrl_leg * flat,
    }


def level(density, gain=4e8, transfer=0.5, offset=1e6):
    return 10 * math.log10((gain * density / transfer) ** 2 / (2 * offset ** 2))


class PhaseNoise(unittest.TestCase):

    def run_case(self, vectors):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            write_raw(path, vectors)
            names, table = ringnoise.read_raw(path)
            return ringnoise.phase_noise(names, table)

    def test_known_levels(self):
        result = self.run_case(record())
        self.assertAlmostEqual(result["reference"], level(1e-9), places=3)
        self.assertAlmostEqual(result["vctrl_leg"], level(2e-9), places=3)
        self.assertAlmostEqual(result["bias"], level(math.hypot(1e-9, 2e-9)), places=3)
        self.assertNotIn("band_legs", result)

    def test_gain_and_transfer_scale(self):
        base = self.run_case(record())["bias"]
        self.assertAlmostEqual(self.run_case(record(gain=8e8))["bias"] - base, 20 * math.log10(2), places=3)
        self.assertAlmostEqual(self.run_case(record(transfer=0.25))["bias"] - base, 20 * math.log10(2), places=3)

    def test_sources_keep_their_groups_in_both_orders(self):
        first = self.run_case(record(reference=3e-9, vctrl_leg=1e-9))
        second = self.run_case(record(reference=1e-9, vctrl_leg=3e-9))
        self.assertAlmostEqual(first["reference"], second["vctrl_leg"], places=3)
        self.assertAlmostEqual(first["vctrl_leg"], second["reference"], places=3)

    def test_groups(self):
        self.assertEqual(ringnoise.group_of("xbias.xmn1"), "reference")
        self.assertEqual(ringnoise.group_of("xclock.xring.xbias.xml2"), "band_legs")
        self.assertEqual(ringnoise.group_of("xring.xbias.xmnd"), "tail_diode")
        self.assertEqual(ringnoise.group_of("xclock.xring.xs0.xmt"), "other")

    def test_missing_gain_fails(self):
        vectors = record()
        del vectors["kvco_hz_per_v"]
        with self.assertRaises(ValueError):
            self.run_case(vectors)

    def test_zero_gain_is_no_lock_point(self):
        with self.assertRaises(ringnoise.NoLockPoint):
            self.run_case(record(gain=0))

    def test_negative_or_mixed_gain_fails(self):
        with self.assertRaises(ValueError) as caught:
            self.run_case(record(gain=-4e8))
        self.assertNotIsInstance(caught.exception, ringnoise.NoLockPoint)
        vectors = record()
        vectors["kvco_hz_per_v"] = vectors["kvco_hz_per_v"].copy()
        vectors["kvco_hz_per_v"][0] = 0
        with self.assertRaises(ValueError) as caught:
            self.run_case(vectors)
        self.assertNotIsInstance(caught.exception, ringnoise.NoLockPoint)

    def test_devices_that_miss_the_total_fail(self):
        vectors = record()
        vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
        with self.assertRaises(ValueError):
            self.run_case(vectors)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            write_raw(path, record())
            path.write_text(path.read_text().replace("No. Points: 3", "No. Points: 4"))
            with self.assertRaises(ValueError):
                ringnoise.read_raw(path)
            with self.assertRaises(OSError):
                ringnoise.read_raw(Path(folder) / "absent.raw")


if __name__ == "__main__":
    unittest.main()
