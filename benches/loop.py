#!/usr/bin/env python3
# ==============================================================================
#  loop.py                   settling run with a fitted oscillator and divider
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from spora import fit, ngspice, pll, timing  # noqa: E402

RATIO           = 10
TARGET_HZ       = RATIO * pll.REFERENCE_HZ
FIT_STOP_S      = 20e-9
SETTLE_S        = 8e-9
FIT_STEP_S      = 10e-12
START_ERROR_S   = 300e-12
RESET_S         = 30e-9
CYCLES          = 230
STEP_S          = 0.2e-9
SHARPNESS       = 20
HOLD_CYCLES     = 50
HOLD_TOLERANCE  = 20e-12
QUIET_S         = 100e-12
VVP             = Path("build/rtl/spora_ctrl_settle.vvp")
TRACED          = ["v(ref)", "v(fb)", "v(lock)", "v(wide)", "v(vctrl)", "v(en)"]


def ring(corner, band, vctrl, name):
    """Free-running ring frequency (Hz) on transistors at this corner."""
    deck = pll.core_deck(corner, name, band, RATIO, vctrl, FIT_STOP_S, FIT_STEP_S, ["v(ph0)"])
    table = pll.run_table(deck, corner["folder"], name, ["v(ph0)"])
    return pll.frequency(table, "v(ph0)", corner["vdd"], SETTLE_S)


def fitted_oscillator(corner):
    """Band by the band-search rule, then a quadratic tuning curve from three vctrl points."""
    low, high = pll.window(corner["vdd"])
    for band in range(4):
        top = ring(corner, band, high, f"fit_b{band}_top")
        if top >= 1.03 * TARGET_HZ:
            break
    else:
        raise ngspice.SimulationError(f"no band reaches {1.03 * TARGET_HZ / 1e6:.1f} MHz at the top of the window")
    points = [(high, top)] + [(vctrl, ring(corner, band, vctrl, f"fit_b{band}_{index}"))
                              for index, vctrl in enumerate((low, (low + high) / 2))]
    return band, fit.quadratic(points), points


def settling_deck(corner, band, coeffs, vvp):
    vdd = corner["vdd"]
    scale1, scale0 = pll.pump_scale(RATIO)
    middle = vdd / 2
    c0, c1, c2 = coeffs
    return f"""* settling run
{pll.includes(corner, "spora_core", "spora_ctrl_cosim")}
.model spora_ctrl_rtl d_cosim simulation="ivlng" sim_args=["./{vvp.name}"] delay=1e-12

* supplies and stimulus
{pll.supplies(vdd)}
{pll.clock_source("ref", vdd, 0.0)}
{pll.step_source("rst_n", vdd, RESET_S)}

* controller RTL: no force bits, band preset
xctrl ref rst_n quiet wpulse 0 0 0 {"vdd" if band >> 1 else "0"} {"vdd" if band & 1 else "0"}
+ lock wide en preset level1 level0 band1 band0 vdd 0 spora_ctrl_cosim

* bias, PFD, PWD, pumps and filter on transistors
xpath ref fb 0 en wide preset level1 level0 {"vdd" if scale1 else "0"} {"vdd" if scale0 else "0"} up dn quiet wpulse vctrl ib_vco vdd 0 spora_pump_path
xvcobias vctrl band1 band0 0 ib_vco vbp vbn vdd 0 spora_vco_bias

* Fitted oscillator and divider. v(phase) is the feedback phase ahead of the
* reference, in reference cycles. It stands still until the pumps are enabled,
* so the loop starts from the preset with exactly the phase error meant.
bfreq 0 phase i = u(v(en) - {0.9 * vdd}) * (({c0:.9e} + {c1:.9e} * v(vctrl) + {c2:.9e} * v(vctrl) * v(vctrl)) / {RATIO} - {pll.REFERENCE_HZ:.9e})
cphase phase 0 1
rphase phase 0 1e15
bwave wave 0 v = {vdd / 2} * (1 + tanh({SHARPNESS} * sin(2 * pi * ({pll.REFERENCE_HZ:.9e} * time + v(phase)))))
xfbbuf fb wave vdd 0 sg13g2_buf_2

.ic v(phase)={-START_ERROR_S * pll.REFERENCE_HZ:.9e} 
{pll.initial_conditions("xpath", middle, vdd)}
.tran 20p {CYCLES / pll.REFERENCE_HZ:.9e} 0 {STEP_S:.3e}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata settle.txt {" ".join(TRACED)}
.endc
.end
"""


def main():
    corner = ngspice.corner()
    vdd, folder = corner["vdd"], Path(corner["folder"])

    # oscillator fitted at this corner
    band, coeffs, points = fitted_oscillator(corner)
    for vctrl, hertz in points:
        print(f"fit_b{band}_{vctrl:.3f}v_mhz = {hertz / 1e6:.4f}")
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {fit.gain(coeffs, fit.solve(coeffs, TARGET_HZ, *pll.window(vdd))) / 1e6:.2f}")

    # settling run, with the controller linked beside the deck (ngspice lowers sim_args)
    vvp = folder / VVP.name
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(pll.ROOT / VVP)
    table = pll.run_table(settling_deck(corner, band, coeffs, vvp), folder, "settle", TRACED)

    # time error at the PFD, lock and mode
    ref = pll.rising(table, "v(ref)", vdd, 2)
    fb = pll.rising(table, "v(fb)", vdd, 2)
    start = pll.rising(table, "v(en)", vdd, 1)[0]
    ref = ref[(ref > start) & (ref < table["time"][-1] - 2e-9)]
    errors = timing.time_error(ref, fb)
    locked_at = pll.rising(table, "v(lock)", vdd, 0)
    unlocked = table["v(lock)"] < vdd / 2
    narrow_at = pll.falling(table, "v(wide)", vdd, 0)

    holds = locked_at.size == 1 and not unlocked[table["time"] > locked_at[0]].any()
    narrow = narrow_at.size >= 1 and table["v(wide)"][-1] < vdd / 2
    settled = timing.settled(errors, HOLD_TOLERANCE, HOLD_CYCLES)
    offset = float(np.mean(errors[-HOLD_CYCLES:]))
    locked = holds and narrow and settled and abs(offset) < QUIET_S

    if locked_at.size:
        print(f"lock_time_us = {(locked_at[0] - start) * 1e6:.4f}")
    print(f"te_start_ps = {errors[0] * 1e12:.2f}")
    print(f"te_spread_ps = {np.ptp(errors[-HOLD_CYCLES:]) * 1e12:.3f}")
    print(f"static_offset_ps = {offset * 1e12:.3f}")
    print(f"locked = {int(locked)}")


if __name__ == "__main__":
    main()
