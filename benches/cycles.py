#!/usr/bin/env python3
# ==============================================================================
#  cycles.py                 ten reference cycles with every block on transistors
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from spora import blocks, correction, fit, ngspice, pll, power, spur  # noqa: E402

RATIO           = 12
TARGET_HZ       = RATIO * pll.REFERENCE_HZ
PERIOD_S        = 1 / pll.REFERENCE_HZ
OFFSET_S        = 20e-12
SEED_STOP_S     = 20e-9
SEED_SETTLE_S   = 8e-9
SEED_TOP_HZ     = 800e6
SEARCH_PPM      = 50
SEARCH_RUNS     = 4
SEARCH_STOP_S   = 48e-9
SEARCH_SETTLE_S = 8e-9
REF_START_S     = 3e-9
START_STOP_S    = 8e-9
CYCLES          = 10
STEP_S          = 1 / (50 * TARGET_HZ)
STANDING_MAX_S  = 50e-12
PROBE           = "i(v.xcore.xpath.vprobe)"
TRACED          = ["v(ref)", "v(fb)", "v(ph0)", "v(vctrl)", PROBE, "i(vdd)"]


# ------------------------------------------------------------------------------
#  vctrl search
# ------------------------------------------------------------------------------

def seed(corner):
    """Band by the band-search rule and a tuning curve of the free ring across that band."""
    vdd = corner["vdd"]
    low, high = pll.window(vdd)
    step = pll.ring_step(SEED_TOP_HZ)
    band, tops = pll.reaching_band(corner, RATIO, SEED_STOP_S, step, SEED_SETTLE_S, prefix="seed")
    voltages = (low, (low + high) / 2, low + 0.75 * (high - low))
    tables = pll.ring_runs(corner, [(f"seed_{index}", band, vctrl) for index, vctrl in enumerate(voltages)],
                           RATIO, SEED_STOP_S, step)
    points = [(high, tops[band][0])] + [(vctrl, pll.frequency(tables[f"seed_{index}"], "v(ph0)", vdd, SEED_SETTLE_S))
                                        for index, vctrl in enumerate(voltages)]
    return band, fit.quadratic(points)


def core_run(corner, name, band, vctrl, stop, **options):
    deck = pll.core_deck(corner, name, band, RATIO, vctrl, stop, STEP_S, TRACED, **options)
    return pll.run_table(deck, corner["folder"], name, TRACED)


def search(corner):
    """vctrl within SEARCH_PPM of the target on the whole core, pumps off, from the seed's estimate.

    The second run steps by the seed curve's slope and the later ones by the secant of the
    last two. Each run reads 40 ns of the ring after 8 ns of settling: over 20 ns the
    reading scattered by about 40 ppm at 600 MHz, near the 50 ppm bound.
    """
    vdd = corner["vdd"]
    low, high = pll.window(vdd)
    band, coeffs = seed(corner)
    vctrl = fit.solve(coeffs, TARGET_HZ, low, high)
    slope = fit.gain(coeffs, vctrl)

    tried = []
    for attempt in range(SEARCH_RUNS):
        if not low <= vctrl <= high:
            raise ngspice.SimulationError(f"the target needs vctrl = {vctrl:.4f} V, outside the window")
        table = core_run(corner, f"search{attempt}", band, vctrl, SEARCH_STOP_S, ref_delay=REF_START_S)
        hertz = pll.fitted_frequency(table, "v(ph0)", vdd, SEARCH_SETTLE_S)
        print(f"search{attempt}_vctrl_v = {vctrl:.6f}")
        print(f"search{attempt}_ppm = {(hertz / TARGET_HZ - 1) * 1e6:.1f}")
        if abs(hertz / TARGET_HZ - 1) * 1e6 < SEARCH_PPM:
            return band, vctrl, hertz, np.sign(slope), table
        tried.append((vctrl, hertz))
        if len(tried) > 1:
            (v0, f0), (v1, f1) = tried[-2:]
            slope = (f1 - f0) / (v1 - v0)
        vctrl += (TARGET_HZ - hertz) / slope
    raise ngspice.SimulationError(f"vctrl search left {(hertz / TARGET_HZ - 1) * 1e6:.0f} ppm "
                                  f"after {SEARCH_RUNS} runs")


# ------------------------------------------------------------------------------
#  Two runs started 20 ps early and late
# ------------------------------------------------------------------------------

def main():
    corner = ngspice.corner()
    vdd, folder = corner["vdd"], corner["folder"]

    # ring at the target
    band, vctrl, ring_hz, slope, free = search(corner)
    ref = pll.rising(free, "v(ref)", vdd, 1)
    path_delay = ref[0] - REF_START_S - pll.EDGE_S / 2

    # I_eff is the pump's DC net current (I_M - I_S) at the lock vctrl and this N's scale code
    scale1, scale0 = pll.pump_scale(RATIO)
    i_eff = blocks.at_vctrl(blocks.pump_currents(corner), "main_net", 2 * scale1 + scale0, vctrl)

    # First feedback edge with the pumps enabled from the start and the PFD idle. Until the
    # first reference edge the loop runs exactly as in the two runs below. It takes the same
    # step, because the ring's phase at this edge moves with the step by more than 10 ps.
    judged = pll.rising(core_run(corner, "start", band, vctrl, START_STOP_S, enable_time=0), "v(fb)", vdd, 1)[0]

    # two runs side by side, reference 20 ps early and late at the PFD
    stop = judged + CYCLES * PERIOD_S + 1e-9
    started = []
    for name, offset in (("early", -OFFSET_S), ("late", OFFSET_S)):
        delay = judged + offset - path_delay - pll.EDGE_S / 2
        deck = pll.core_deck(corner, name, band, RATIO, vctrl, stop, STEP_S, TRACED, ref_delay=delay, enable_time=0)
        started.append((name, ngspice.start(deck, folder, name)))
    runs = {}
    for name, handle in started:
        ngspice.finish(handle)
        runs[name] = pll.waves.read_table(Path(folder) / f"{name}.txt", TRACED)

    # per-cycle records, and the ring edges and power over the judged cycles
    records, extras = [], {}
    for name, table in runs.items():
        ref_edges = pll.rising(table, "v(ref)", vdd, 2)
        fb_edges = pll.rising(table, "v(fb)", vdd, 2)
        ring_edges = pll.rising(table, "v(ph0)", vdd, 2)
        records.append(correction.cycle_run(name, table["time"], table[PROBE], ref_edges, fb_edges, ring_edges,
                                            judged, CYCLES, PERIOD_S))
        frames = fb_edges[(fb_edges > judged - PERIOD_S / 2)][:CYCLES + 1]
        phases = ring_edges[(ring_edges >= frames[0]) & (ring_edges < frames[-1])]
        watts = power.mean_power(table["time"], table["i(vdd)"], vdd, frames[0], frames[-1])
        extras[name] = {"phases": phases, "watts": watts}

    # A late feedback edge needs a faster ring: charge of the tuning slope's sign
    record = correction.Record(records, i_eff, RATIO, sense=int(slope), apart=2 * OFFSET_S)
    correction.write_record(Path(folder) / "cycles_record.txt", record,
                            f"Written by benches/cycles.py at {corner['name']}.")
    verdict = correction.judge(record, CYCLES)
    early, late = record.runs
    standing = float(np.mean((early.errors + late.errors) / 2))

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.6f}")
    print(f"ring_mhz = {ring_hz / 1e6:.6f}")
    print(f"i_eff_ua = {i_eff * 1e6:.4f}")
    print(f"tuning_sign = {record.sense}")
    for run in record.runs:
        print(f"te_first_{run.name}_ps = {run.errors[0] * 1e12:.3f}")
        print(f"te_last_{run.name}_ps = {run.errors[-1] * 1e12:.3f}")
        print(f"charge_first_{run.name}_fc = {run.charges[0] * 1e15:.4f}")
        print(f"count_min_{run.name} = {int(run.counts.min())}")
        print(f"count_max_{run.name} = {int(run.counts.max())}")
    print("# cycle   te_early_ps   te_late_ps   difference_ps   charge_early_fc   charge_late_fc")
    for cycle in range(CYCLES + 1):
        charges = (f"{early.charges[cycle] * 1e15:17.4f} {late.charges[cycle] * 1e15:16.4f}"
                   if cycle < CYCLES else "")
        print(f"# {cycle:5d} {early.errors[cycle] * 1e12:13.3f} {late.errors[cycle] * 1e12:12.3f} "
              f"{verdict.difference[cycle] * 1e12:15.3f} {charges}".rstrip())
    print(f"difference_first_ps = {verdict.difference[0] * 1e12:.3f}")
    print(f"difference_last_ps = {verdict.difference[-1] * 1e12:.3f}")
    print(f"charge_difference_fc = {verdict.charge_difference * 1e15:.4f}")
    print(f"gain_bound_fc = {verdict.gain_bound * 1e15:.4f}")
    print(f"static_charge_fc = {verdict.static * 1e15:.4f}")
    print(f"drift_charge_fc = {verdict.drift * 1e15:.4f}")
    print(f"charge_bound_fc = {verdict.charge_bound * 1e15:.4f}")
    if np.isfinite(verdict.lock_point):
        print(f"lock_point_ps = {verdict.lock_point * 1e12:.2f}")
    print(f"# started: first errors {record.apart * 1e12:.0f} ps apart within {correction.APART_TOLERANCE:.0%}; "
          f"counted: {RATIO} ring cycles in every feedback period")
    print("# sign: tuning_sign x charge_difference x difference_first > 0; gain: |charge_difference| at least "
          "gain_bound, half of I_eff x |difference_first|")
    print(f"# static, drift: within charge_bound, I_eff x {correction.STATIC_TIME_S * 1e12:.0f} ps; "
          f"lock_point: within {correction.LOCK_POINT_MAX_S * 1e12:.0f} ps; "
          f"shrinks: difference within 1/{correction.SHRINK_FACTOR} of its start, once reached, on its own side")
    for name, passed in verdict.tests.items():
        print(f"test_{name} = {int(passed)}")
    for failure in verdict.failures:
        print(f"# fails: {failure}")
    print(f"standing_error_ps = {standing * 1e12:.3f}")
    print(f"power_mw = {(extras['early']['watts'] + extras['late']['watts']) / 2 * 1e3:.4f}")

    # spur from the mean periodic time error, void above 50 ps of standing error
    if abs(standing) <= STANDING_MAX_S:
        phases = [extras[name]["phases"] for name in ("early", "late")]
        if phases[0].size != phases[1].size:
            raise ngspice.SimulationError("the two runs differ in ring edges over the judged cycles")
        mean = spur.mean_time_error([spur.edge_time_error(edges) for edges in phases])
        level = spur.reference_spur(phases[0], pll.REFERENCE_HZ, mean)
        print(f"spur_dbc = {level:.3f}")
    print(f"ok = {int(verdict.ok)}")


if __name__ == "__main__":
    main()
