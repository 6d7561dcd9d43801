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
SEARCH_PPM      = 50
SEARCH_RUNS     = 4
CLOSE_V         = 0.01
REF_START_S     = 3e-9
SHORT_STOP_S    = 15e-9
LONG_STOP_S     = 45e-9
START_STOP_S    = 12e-9
SETTLE_S        = 6e-9
CYCLES          = 10
STEP_S          = 10e-12
STANDING_MAX_S  = 50e-12
PROBE           = "i(v.xcore.xpath.vprobe)"
TRACED          = ["v(ref)", "v(fb)", "v(ph0)", "v(vctrl)", PROBE, "i(vdd)"]


def free_runs(corner, cases, stop):
    """The core with pumps off, one run for each (name, band, vctrl), side by side.

    The reference runs too, so that the last run can serve as the start of the
    loop runs, but with the pumps off it acts on nothing.
    """
    started = [(name, ngspice.start(pll.core_deck(corner, name, band, RATIO, vctrl, stop, STEP_S, TRACED,
                                                  ref_delay=REF_START_S), corner["folder"], name))
               for name, band, vctrl in cases]
    tables = {}
    for name, handle in started:
        ngspice.finish(handle)
        tables[name] = pll.waves.read_table(Path(corner["folder"]) / f"{name}.txt", TRACED)
    return {name: (table, pll.frequency(table, "v(ph0)", corner["vdd"], SETTLE_S)) for name, table in tables.items()}


def search(corner):
    """Band by the band-search rule, then vctrl to within SEARCH_PPM of the target on the transistor ring.

    Rounds of short runs side by side bracket the target (every band at the top of
    the window, then the chosen band across it, then three points close round the
    estimate); long runs then refine it by the secant rule.
    """
    low, high = pll.window(corner["vdd"])
    tops = free_runs(corner, [(f"band{band}", band, high) for band in range(4)], SHORT_STOP_S)
    reaching = [band for band in range(4) if tops[f"band{band}"][1] >= 1.03 * TARGET_HZ]
    if not reaching:
        raise ngspice.SimulationError(f"no band reaches {1.03 * TARGET_HZ / 1e6:.1f} MHz at the top of the window")
    band = reaching[0]
    points = [(high, tops[f"band{band}"][1])]

    # tuning curve across the window, then close round the estimate
    for round_name, spread in (("curve", None), ("close", CLOSE_V)):
        estimate = fit.solve(fit.quadratic(points), TARGET_HZ, low, high) if spread else None
        voltages = [low, (low + high) / 2] if spread is None else \
            [min(high, max(low, estimate + offset)) for offset in (-spread, 0.0, spread)]
        found = free_runs(corner, [(f"{round_name}{index}", band, vctrl) for index, vctrl in enumerate(voltages)],
                          SHORT_STOP_S)
        points += [(vctrl, found[f"{round_name}{index}"][1]) for index, vctrl in enumerate(voltages)]

    # long runs, secant on the two nearest points
    slope = np.sign(fit.gain(fit.quadratic(points), high))
    for attempt in range(SEARCH_RUNS):
        near = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:2]
        (v0, f0), (v1, f1) = near
        vctrl = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0) if f1 != f0 else v1
        if not low <= vctrl <= high:
            raise ngspice.SimulationError(f"the target needs vctrl = {vctrl:.4f} V, outside the window")
        name = f"long{attempt}"
        table, hertz = free_runs(corner, [(name, band, vctrl)], LONG_STOP_S)[name]
        if abs(hertz / TARGET_HZ - 1) * 1e6 < SEARCH_PPM:
            return band, vctrl, hertz, slope, table
        points.append((vctrl, hertz))
    raise ngspice.SimulationError(f"vctrl search left {(hertz / TARGET_HZ - 1) * 1e6:.0f} ppm "
                                  f"after {SEARCH_RUNS} long runs")


def main():
    corner = ngspice.corner()
    vdd, folder = corner["vdd"], corner["folder"]

    # ring at the target
    band, vctrl, ring_hz, slope, free = search(corner)
    ref = pll.rising(free, "v(ref)", vdd, 1)
    path_delay = ref[0] - REF_START_S - pll.EDGE_S / 2

    # First feedback edge with the pumps enabled from the start and the PFD idle. Until the
    # first reference edge the loop runs exactly as in the two runs below.
    deck = pll.core_deck(corner, "start", band, RATIO, vctrl, START_STOP_S, STEP_S, TRACED, enable_time=0)
    judged = pll.rising(pll.run_table(deck, folder, "start", TRACED), "v(fb)", vdd, 1)[0]

    # two runs, reference 20 ps early and late at the PFD
    stop = judged + CYCLES * PERIOD_S + 2e-9
    runs = {}
    started = []
    for name, offset in (("early", -OFFSET_S), ("late", OFFSET_S)):
        delay = judged + offset - path_delay - pll.EDGE_S / 2
        deck = pll.core_deck(corner, name, band, RATIO, vctrl, stop, STEP_S, TRACED, ref_delay=delay, enable_time=0)
        started.append((name, ngspice.start(deck, folder, name)))
    for name, handle in started:
        ngspice.finish(handle)
        runs[name] = pll.waves.read_table(Path(folder) / f"{name}.txt", TRACED)

    # count, sign and convergence
    results = {}
    for name, table in runs.items():
        ref_edges = pll.rising(table, "v(ref)", vdd, 2)
        fb_edges = pll.rising(table, "v(fb)", vdd, 2)
        ref_edges = ref_edges[(ref_edges > judged - PERIOD_S / 2) & (ref_edges < stop - 1e-9)][:CYCLES + 1]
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
    right_sign = all(slope * result["charge"] * result["errors"][0] > 0 for result in results.values())
    difference = early["errors"] - late["errors"]
    shrinks = abs(difference[-1]) < abs(difference[0])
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
    print(f"standing_error_ps = {standing * 1e12:.3f}")
    print(f"power_mw = {(early['watts'] + late['watts']) / 2 * 1e3:.4f}")

    # spur from the mean periodic time error, void above 50 ps of standing error
    if abs(standing) <= STANDING_MAX_S:
        if early["phases"].size != late["phases"].size:
            raise ngspice.SimulationError("the two runs differ in ring edges over the judged cycles")
        mean = spur.mean_time_error([spur.edge_time_error(early["phases"]), spur.edge_time_error(late["phases"])])
        level = spur.reference_spur(early["phases"], pll.REFERENCE_HZ, mean)
        # The pump is not drawn yet, so this is the schematic figure, not spur_dbc.
        print(f"spur_schematic_dbc = {level:.3f}")
    print(f"ok = {int(ok)}")


if __name__ == "__main__":
    main()
