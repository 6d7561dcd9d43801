#!/usr/bin/env python3
# ==============================================================================
#  model.py                  block measurements and the loop model
# ==============================================================================

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from spora import blocks, ngspice, pll  # noqa: E402

JOBS            = 2
NOMINAL_RATIO   = 10
RATIOS          = (8, 10, 12)


def measure_blocks(corner):
    """Every block measurement at this corner, printed, and the parameter file written."""
    vdd = corner["vdd"]

    # ring tuning curves
    curves = blocks.tuning_curves(corner, jobs=JOBS)
    for band, curve in curves.items():
        for vctrl, hertz in curve["points"]:
            print(f"block_ring_b{band}_{vctrl:.3f}v_mhz = {hertz / 1e6:.3f}")
        c0, c1, c2 = curve["coeffs"]
        print(f"block_ring_b{band}_fit_residual_pct = {100 * curve['residual']:.3f}")
        print(f"# band {band} fit: {c0 / 1e6:.3f} MHz + {c1 / 1e6:.3f} MHz/V v + {c2 / 1e6:.3f} MHz/V^2 v^2")

    # lock points by the search rule
    points = {}
    for ratio in range(8, 13):
        band = blocks.search_band(curves, ratio, vdd)
        if band is None:
            raise ngspice.SimulationError(f"no band passes the search rule at N = {ratio}")
        vctrl, kvco = blocks.lock_point(curves, band, ratio, vdd)
        points[ratio] = (band, vctrl, kvco)
        print(f"block_lock_n{ratio}_band = {band}")
        print(f"block_lock_n{ratio}_vctrl_v = {vctrl:.4f}")
        print(f"block_kvco_n{ratio}_mhz_per_v = {kvco / 1e6:.2f}")

    # divider delay, and the fit checked with the divider on ph0
    band, vctrl, _ = points[NOMINAL_RATIO]
    frequency, t_div = blocks.divider_delay(corner, band, vctrl, NOMINAL_RATIO)
    print(f"block_divider_delay_ps = {t_div * 1e12:.2f}")
    print(f"block_ring_fit_error_pct = {100 * (frequency / (NOMINAL_RATIO * pll.REFERENCE_HZ) - 1):.3f}")

    # pumps, PFD and PWD, filter
    currents = blocks.pump_currents(corner)
    code = 2
    for leg in ("main", "sub", "wide"):
        for scale in range(blocks.SCALE_CODES):
            print(f"block_i_{leg}{scale}_ua = {1e6 * blocks.at_vctrl(currents, leg, scale, vdd / 2):.3f}")
    detected = blocks.detector(corner, vctrl, code)
    t_offset = blocks.static_offset(currents, code, vctrl, detected["t_reset"])
    filtered = blocks.filter_values(corner)
    print(f"block_reset_delay_ps = {detected['t_reset'] * 1e12:.1f}")
    print(f"block_quiet_threshold_ps = {detected['t_quiet'] * 1e12:.1f}")
    print(f"block_wide_threshold_ps = {detected['t_wide'] * 1e12:.1f}")
    print(f"block_static_offset_dc_ps = {t_offset * 1e12:.2f}")
    print(f"block_r_narrow_kohm = {filtered['r_narrow'] / 1e3:.4f}")
    print(f"block_r_wide_kohm = {filtered['r_wide'] / 1e3:.4f}")
    print(f"block_c1_pf = {filtered['c1'] * 1e12:.3f}")
    print(f"block_c2_pf = {filtered['c2'] * 1e12:.4f}")
    print(f"block_r_preset_kohm = {filtered['r_preset'] / 1e3:.3f}")

    # parameter file
    values = blocks.model_parameters(corner, curves, currents, detected, filtered, t_offset, t_div)
    path = Path(corner["folder"]) / "model.params"
    blocks.write_parameters(path, values, f"SPORA loop model parameters at {corner['name']}\n"
                                          f"written by benches/model.py from the block runs beside it")
    return {"curves": curves, "points": points, "currents": currents, "detected": detected,
            "filtered": filtered, "params": path, "values": values}


def main():
    corner = ngspice.corner()
    print(f"# block measurements on transistors at {corner['name']}; every figure below named model "
          f"comes from the real-number model or the loop analysis fitted to them")
    measure_blocks(corner)
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU of the bench and its runs: {sum(u.ru_utime + u.ru_stime for u in used) / 60:.2f} min")


if __name__ == "__main__":
    main()
