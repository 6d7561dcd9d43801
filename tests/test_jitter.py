# ==============================================================================
#  test_jitter.py           jitter budget pieces with known answers
# ==============================================================================

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from spora import jitter, loopgain

PERIOD = 2e-9


def outp_isf(x):
    return 6e3 * np.sin(2 * np.pi * x) - 900.0


def tail_isf(x):
    return 2e3 * np.cos(4 * np.pi * x) + 300.0


def synthetic_crossings(plan, isfs, charge, relax, period=PERIOD):
    """Crossing classes of an ideal ring in which each kick delays every later edge by ISF x charge.

    The ISF's phase is that of the ring as kicked so far, so the delays add up
    in order.
    """
    delays, total = [], 0.0
    for kick_time, node in plan:
        delay = isfs[node](((kick_time - total) / period) % 1.0) * charge
        delays.append(delay)
        total += delay
    kick_times = np.array([time for time, _ in plan])
    delays = np.array(delays)
    cycles = int(plan[-1][0] / period) + 3
    classes = []
    for label in range(8):
        offset = label * period / 8 + 0.1e-12 * label ** 2
        nominal = offset + np.arange(cycles) * period
        times = np.array([time + delays[kick_times < time - relax / 2].sum() for time in nominal])
        classes.append((times, label))
    return classes, delays


class Kicks(unittest.TestCase):

    def test_plan_steps_through_the_cycle(self):
        plan = jitter.kick_plan(["a", "t"], PERIOD, kicks_per_node=12)
        self.assertEqual(len(plan), 24)
        self.assertEqual([node for _, node in plan[:4]], ["a", "t", "a", "t"])
        spacing = np.diff([time for time, _ in plan])
        np.testing.assert_allclose(spacing, PERIOD * (1 + 1 / 24))

    def test_known_isf_comes_back(self):
        plan = jitter.kick_plan(["outp", "tail"], PERIOD, kicks_per_node=12)
        isfs = {"outp": outp_isf, "tail": tail_isf}
        charge, relax = 0.5e-15, 0.55 * PERIOD
        classes, truth = synthetic_crossings(plan, isfs, charge, relax)
        delays, residual, fitted, origin = jitter.kick_delays(classes, plan, PERIOD, relax,
                                                              {"outp": float(np.mean(truth[0::2]))})
        self.assertLess(residual, 1e-16)
        self.assertAlmostEqual(fitted / PERIOD, 1, places=9)
        np.testing.assert_allclose(delays, truth, atol=1e-16)

        # Fourier fits of each node
        phases = jitter.kick_phases(plan, origin, fitted, delays)
        for node, start in (("outp", 0), ("tail", 1)):
            coefficients = jitter.fourier_fit(phases[start::2], delays[start::2] / charge)
            grid = np.linspace(0, 1, 9)
            np.testing.assert_allclose(jitter.fourier_value(coefficients, grid), isfs[node](grid), atol=5.0)

    def test_anchor_sets_the_common_constant(self):
        # the kicks alone cannot tell the mean delay from the period
        plan = jitter.kick_plan(["outp", "tail"], PERIOD, kicks_per_node=12)
        classes, truth = synthetic_crossings(plan, {"outp": outp_isf, "tail": tail_isf}, 0.5e-15, 0.55 * PERIOD)
        shift = 1e-13
        delays, residual, fitted, _ = jitter.kick_delays(classes, plan, PERIOD, 0.55 * PERIOD,
                                                         {"outp": float(np.mean(truth[0::2])) + shift})
        self.assertAlmostEqual(np.mean(delays[0::2]) - np.mean(truth[0::2]), shift, delta=1e-17)
        self.assertAlmostEqual((PERIOD - fitted) / shift, 1, delta=0.25)
        self.assertLess(residual, 0.05e-12)

    def test_drifting_ring_misses_the_fit(self):
        # a period that wanders by 0.5 ps a cycle cannot pass the residual limit
        plan = jitter.kick_plan(["outp", "tail"], PERIOD, kicks_per_node=12)
        classes, truth = synthetic_crossings(plan, {"outp": outp_isf, "tail": tail_isf}, 0.5e-15, 0.55 * PERIOD)
        wandering = [(times + 10e-12 * np.sin(times / (6 * PERIOD)), label) for times, label in classes]
        _, residual, _, _ = jitter.kick_delays(wandering, plan, PERIOD, 0.55 * PERIOD,
                                               {"outp": float(np.mean(truth[0::2]))})
        self.assertGreater(residual, jitter.FIT_LIMIT_S)

    def test_too_few_points_fail(self):
        with self.assertRaises(ValueError):
            jitter.fourier_fit(np.linspace(0, 1, 6, endpoint=False), np.zeros(6), harmonics=4)


class PhaseNoise(unittest.TestCase):

    def test_known_isf(self):
        # L = Gamma_rms^2 S_i / (2 q_max^2 w^2) with h = Gamma / (w0 q_max)
        carrier, q_max, gamma_rms, current_noise = 500e6, 20e-15, 0.4, 1e-23
        h_rms = gamma_rms / (2 * np.pi * carrier * q_max)
        offset = 1e6
        drift = h_rms ** 2 * current_noise
        density = jitter.drift_to_time(drift, offset)
        expected = 10 * math.log10(gamma_rms ** 2 * current_noise / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2))
        self.assertAlmostEqual(float(jitter.phase_noise_dbc(density, carrier)), expected, places=9)

    def test_white_noise_through_a_first_order_response(self):
        # integral of S0 / (1 + (f / fc)^2) = S0 fc (atan(f2 / fc) - atan(f1 / fc))
        low, high, corner, level = 10e3, 25e6, 1e6, 1e-30
        grid = jitter.band_grid(low, high, per_decade=400)
        density = level / (1 + (grid / corner) ** 2)
        expected = math.sqrt(level * corner * (math.atan(high / corner) - math.atan(low / corner)))
        self.assertAlmostEqual(jitter.integrated_jitter(grid, density) / expected, 1, places=4)

    def test_interpolation_stays_inside_the_data(self):
        frequency = np.array([1e3, 1e4, 1e5])
        density = np.array([1e-20, 1e-21, 1e-22])
        np.testing.assert_allclose(jitter.interpolate(frequency, density, [3.1623e3]), [3.1623e-21], rtol=1e-4)
        with self.assertRaises(ValueError):
            jitter.interpolate(frequency, density, [2e5])
        with self.assertRaises(ValueError):
            jitter.interpolate(frequency, np.array([1e-20, 0, 1e-22]), [2e3])

    def test_loop_shaping(self):
        # ring noise is high-passed and the pump's low-passed by the same loop
        grid = np.array([1e4, 1e8])
        loop = {"i_eff": 20e-6, "r": 10e3, "c1": 60e-12, "c2": 1.5e-12, "kvco": 330e6, "ratio": 10, "delay": 10e-9}
        flat = np.ones(2)
        result = jitter.shaped(grid, loop, 500e6, flat * 1e-12, flat, flat * 1e-24, flat * 1e-10, flat * 1e-26)
        self.assertLess(result["ring"][0], 1e-3 * jitter.drift_to_time(1e-12, 1e4))
        self.assertAlmostEqual(result["ring"][1] / jitter.drift_to_time(1e-12, 1e8), 1, delta=1e-2)
        self.assertAlmostEqual(result["reference"][0] / 1e-26, 1, delta=1e-3)
        self.assertLess(result["reference"][1], 1e-3 * 1e-26)
        self.assertAlmostEqual(result["pump"][0] / ((20e-9 / 20e-6) ** 2 * 1e-24), 1, delta=1e-3)


class Files(unittest.TestCase):

    NETLIST = """* cells
.subckt spora_vco_cell inp inn outp outn vbp vbn vdd vss
XMT tail vbn vss vss sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMP1 outn vbp vdd vdd sg13_lv_pmos w=10u l=0.26u ng=5 m=1
XC1 outp vss cparasitic C=2f
.ends
"""
    RING = "xs0    a0 b0 a1 b1 vbp vbn vdd vss  spora_vco_cell\n"

    def test_stage_nodes(self):
        stage = jitter.stage_nodes(self.NETLIST, self.RING)
        self.assertEqual(stage["outp"], "xring.a1")
        self.assertEqual(stage["outn"], "xring.b1")
        self.assertEqual(stage["internal"], ["xring.xs0.tail"])
        self.assertEqual(stage["devices"], [("xring.xs0.xmt", "xring.xs0.tail", None),
                                            ("xring.xs0.xm1", "xring.b1", "xring.xs0.tail"),
                                            ("xring.xs0.xmp1", "xring.b1", None)])

    def test_wrong_cell_fails(self):
        with self.assertRaises(ValueError):
            jitter.stage_nodes(self.NETLIST.replace("outn vbp", "outn vb"), self.RING)
        with self.assertRaises(ValueError):
            jitter.stage_nodes(self.NETLIST, self.RING.replace("xs0", "xs1"))

    def write_raw(self, folder, names, rows):
        header = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
        header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
        path = Path(folder) / "n.raw"
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())
        return path

    def test_device_noise_sums_and_splits(self):
        names = ["frequency", "onoise_spectrum", "onoise_n.xa.xm1.nsg13_lv_nmos",
                 "onoise_n.xa.xm1.nsg13_lv_nmos_flicker", "onoise_n.xa.xm1.nsg13_lv_nmos_flicker",
                 "onoise_n.xa.xm1.nsg13_lv_nmos_idid", "onoise_n.xb.r1.rl_thermal"]
        rows = [[1e3, 5.0, 5.0, 0.0, 4.0, 3.0, 2.0], [1e4, 4.0, 4.0, 0.0, 1.0, 3.0, 2.0]]
        with tempfile.TemporaryDirectory() as folder:
            read_names, table = jitter.read_raw(self.write_raw(folder, names, rows))
        self.assertEqual(read_names, names)
        shares = jitter.device_noise(read_names, table, ["xa."])
        self.assertEqual(list(shares), ["xa.xm1"])
        np.testing.assert_allclose(shares["xa.xm1"][0], [16.0, 1.0])
        np.testing.assert_allclose(shares["xa.xm1"][1], [9.0, 9.0])

    def test_short_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write_raw(folder, ["frequency", "onoise_spectrum"], [[1e3, 1.0], [1e4, 2.0]])
            path.write_bytes(path.read_bytes()[:-8])
            with self.assertRaises(ValueError):
                jitter.read_raw(path)


class Bias(unittest.TestCase):

    def test_gains_from_two_injections(self):
        # f = 500 MHz + K_n dvbn + K_p dvbp with K_n = -6 GHz/V and K_p = -4.5 GHz/V
        base = 500e6

        def segment(dvbn, dvbp):
            return {"period": 1 / (base - 6e9 * dvbn - 4.5e9 * dvbp), "vbn": 0.48 + dvbn, "vbp": 0.43 + dvbp}

        results = {"none": segment(0, 0), "vbn": segment(1.6e-3, -3.4e-3), "vbp": segment(0.0, 0.9e-3)}
        gain_n, gain_p = jitter.bias_gains(results)
        self.assertAlmostEqual(gain_n / -6e9, 1, places=6)
        self.assertAlmostEqual(gain_p / -4.5e9, 1, places=6)

    def test_injections_that_move_nothing_fail(self):
        still = {"period": 2e-9, "vbn": 0.48, "vbp": 0.43}
        with self.assertRaises(Exception):
            jitter.bias_gains({"none": still, "vbn": dict(still), "vbp": dict(still)})

    def test_mean_isf(self):
        results = {"none": {"period": 2e-9}, "outp": {"period": 2e-9 * (1 - 0.0074)}}
        self.assertAlmostEqual(jitter.mean_isf(results, 8e-6), -0.0074 / 8e-6, places=6)


if __name__ == "__main__":
    unittest.main()
