#!/usr/bin/env python3
# ==============================================================================
#  cycles.py                 ten reference cycles with every block on transistors
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from spora import charge, edges, fit, ngspice, pll, power, spur, timing  # noqa: E402

RATIO           = 12
TARGET_HZ       = RATIO * pll.REFERENCE_HZ
PERIOD_S        = 1 / pll.REFERENCE_HZ
OFFSET_S        = 20e-12
SHRINK_FACTOR   = 3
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

    # count, sign and convergence
    results = {}
    for name, table in runs.items():
        ref_edges = pll.rising(table, "v(ref)", vdd, 2)
        fb_edges = pll.rising(table, "v(fb)", vdd, 2)
        ref_edges = ref_edges[(ref_edges > judged - PERIOD_S / 2) & (ref_edges < stop - 0.5e-9)][:CYCLES + 1]
        errors = timing.time_error(ref_edges, fb_edges)
        frames = fb_edges[(fb_edges > judged - PERIOD_S / 2)][:CYCLES + 1]
        counts = edges.counts_between(pll.rising(table, "v(ph0)", vdd, 2), frames)
        first_charge = charge.net_charge(table["time"], table[PROBE], judged - 1e-9, judged + PERIOD_S - 1e-9)
        phases = pll.rising(table, "v(ph0)", vdd, 2)
        phases = phases[(phases >= frames[0]) & (phases < frames[-1])]
        watts = power.mean_power(table["time"], table["i(vdd)"], vdd, frames[0], frames[-1])
        results[name] = {"errors": errors, "counts": counts, "charge": first_charge, "phases": phases, "watts": watts}

    # A late feedback edge needs a faster ring: charge of the tuning slope's sign
    early, late = results["early"], results["late"]
    if early["errors"].size != late["errors"].size:
        raise ngspice.SimulationError("the two runs differ in judged reference cycles")
    right_sign = all(slope * result["charge"] * result["errors"][0] > 0 for result in results.values())
    difference = early["errors"] - late["errors"]
    shrinks = timing.converges(difference, SHRINK_FACTOR)
    counted = all(np.all(result["counts"] == RATIO) for result in results.values())
    ok = right_sign and shrinks and counted

    standing = float(np.mean((early["errors"] + late["errors"]) / 2))
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.6f}")
    print(f"ring_mhz = {ring_hz / 1e6:.6f}")
    for name, result in results.items():
        print(f"te_first_{name}_ps = {result['errors'][0] * 1e12:.3f}")
        print(f"te_last_{name}_ps = {result['errors'][-1] * 1e12:.3f}")
        print(f"charge_first_{name}_fc = {result['charge'] * 1e15:.4f}")
        print(f"count_min_{name} = {int(result['counts'].min())}")
        print(f"count_max_{name} = {int(result['counts'].max())}")
    print(f"charge_difference_fc = {(early['charge'] - late['charge']) * 1e15:.4f}")
    print(f"difference_first_ps = {difference[0] * 1e12:.3f}")
    print(f"difference_last_ps = {difference[-1] * 1e12:.3f}")
    print(f"standing_error_ps = {standing * 1e12:.3f}")
    print(f"power_mw = {(early['watts'] + late['watts']) / 2 * 1e3:.4f}")

    # spur from the mean periodic time error, void above 50 ps of standing error
    if abs(standing) <= STANDING_MAX_S:
        if early["phases"].size != late["phases"].size:
            raise ngspice.SimulationError("the two runs differ in ring edges over the judged cycles")
        mean = spur.mean_time_error([spur.edge_time_error(early["phases"]), spur.edge_time_error(late["phases"])])
        level = spur.reference_spur(early["phases"], pll.REFERENCE_HZ, mean)
        # The loop benches simulate the pump's schematic, so this is not spur_dbc.
        print(f"spur_schematic_dbc = {level:.3f}")
    print(f"ok = {int(ok)}")


if __name__ == "__main__":
    main()
