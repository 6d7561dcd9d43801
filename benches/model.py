#!/usr/bin/env python3
# ==============================================================================
#  model.py                  block measurements and the loop model
# ==============================================================================

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from spora import blocks, jitter, loopgain, model, ngspice, pll, transfer  # noqa: E402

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
    code = scale_code(NOMINAL_RATIO)
    for leg in ("main", "sub", "wide"):
        for scale in range(blocks.SCALE_CODES):
            print(f"block_i_{leg}{scale}_ua = {1e6 * blocks.at_vctrl(currents, leg, scale, vdd / 2):.3f}")
    detected = blocks.detector(corner, vctrl, code)
    t_offset = blocks.static_offset(currents, code, vctrl, detected["t_reset"])
    filtered = blocks.filter_values(corner)

    # pump DC point and charge transfer at the N = 10 lock point
    dc_point(corner, vctrl, code)
    before = cpu_minutes()
    transferred = blocks.pump_transfer(corner, vctrl, code, band, jobs=JOBS)
    for line in blocks.transfer_figures(transferred, currents, code, vctrl):
        print(line)
    print(f"# transfer_*: pump path on transistors, {transfer.CYCLES} cycles at each error, judged on the last "
          f"{transfer.SETTLE_CYCLES}; {cpu_minutes() - before:.2f} CPU-minutes")

    print(f"block_reset_delay_ps = {detected['t_reset'] * 1e12:.1f}")
    print(f"block_quiet_threshold_ps = {detected['t_quiet'] * 1e12:.1f}")
    print(f"block_wide_threshold_ps = {detected['t_wide'] * 1e12:.1f}")
    print(f"block_static_offset_dc_ps = {t_offset * 1e12:.2f}")
    print(f"block_static_offset_ps = {transferred['narrow']['fit'].lock * 1e12:.2f}")
    print(f"block_r_narrow_kohm = {filtered['r_narrow'] / 1e3:.4f}")
    print(f"block_r_wide_kohm = {filtered['r_wide'] / 1e3:.4f}")
    print(f"block_c1_pf = {filtered['c1'] * 1e12:.3f}")
    print(f"block_c2_pf = {filtered['c2'] * 1e12:.4f}")
    print(f"block_r_preset_kohm = {filtered['r_preset'] / 1e3:.3f}")

    # parameter file
    values = blocks.model_parameters(corner, curves, currents, detected, filtered, transferred, t_div, code, vctrl)
    path = Path(corner["folder"]) / "model.params"
    blocks.write_parameters(path, values, f"SPORA loop model parameters at {corner['name']}\n"
                                          f"written by benches/model.py from the block runs beside it")
    return {"curves": curves, "points": points, "currents": currents, "detected": detected,
            "filtered": filtered, "params": path, "values": values, "transferred": transferred,
            "transfer_point": (code, vctrl)}


def dc_point(corner, vctrl, code):
    """Net pump currents at the lock point against the absolute currents read at the rails."""
    measured = blocks.pump_dc_point(corner, vctrl, code)
    errors = {}
    for mode, result in measured.items():
        for name, value in result["rails"].items():
            print(f"pump_dc_{mode}_{name}_ua = {value * 1e6:.4f}")
        print(f"pump_dc_{mode}_up_ua = {result['up'] * 1e6:.4f}")
        print(f"pump_dc_{mode}_down_ua = {result['down'] * 1e6:.4f}")
        rails = result["rails"]
        share = (rails["sub_source"] + rails["sub_sink"]) / (rails["main_source"] + rails["main_sink"])
        print(f"pump_dc_{mode}_sub_share = {share:.4f}")
        for side, value in result["errors"].items():
            print(f"pump_dc_{mode}_{side}_error_pct = {100 * value:.3f}")
            errors[f"{mode} {side}"] = value
    case, value = transfer.worst(errors)
    print(f"# pump_dc_error_pct: DC run of the pump at the N = {NOMINAL_RATIO} lock point, net current with only up "
          f"or only dn high against I_M - I_S from the rails, worst of both modes and sides ({case})")
    print(f"pump_dc_error_pct = {100 * abs(value):.3f}")


def scale_code(ratio):
    scale1, scale0 = pll.pump_scale(ratio)
    return 2 * scale1 + scale0


def run_model(corner, measured):
    """Cold start and relock at each N on the real-number model; the worst of each."""
    runs = {}
    for ratio in RATIOS:
        runs[f"cold_n{ratio}"] = (measured["params"], "cold", ratio, ())
        runs[f"relock_n{ratio}"] = (measured["params"], "relock", ratio, ())
    results = model.run_all(runs, corner["folder"], JOBS)

    for ratio in RATIOS:
        cold, relock = results[f"cold_n{ratio}"], results[f"relock_n{ratio}"]
        searched = measured["points"][ratio][0]
        print(f"model_cold_n{ratio}_band = {cold['band']:.0f}")
        print(f"model_cold_n{ratio}_cal_fail = {cold['cal_fail']:.0f}")
        print(f"model_cold_n{ratio}_us = {cold['cold_lock_us']:.3f}")
        print(f"model_relock_n{ratio}_us = {relock['relock_us']:.3f}")
        print(f"model_static_offset_n{ratio}_ps = {cold['final_error_ps']:.2f}")
        if cold["band"] != searched or relock["band"] != searched:
            print(f"# N = {ratio}: the model's search took band {cold['band']:.0f}, the fitted curves' "
                  f"rule gives band {searched}")
    print("# cold_lock_us and relock_us: real-number model in Icarus, worst of N = 8, 10 and 12")
    print(f"cold_lock_us = {max(results[f'cold_n{ratio}']['cold_lock_us'] for ratio in RATIOS):.3f}")
    print(f"relock_us = {max(results[f'relock_n{ratio}']['relock_us'] for ratio in RATIOS):.3f}")
    return {ratio: int(results[f"cold_n{ratio}"]["band"]) for ratio in RATIOS}


def small_signal_gain(measured, mode, ratio, vctrl):
    """Small-signal pump gain (A) of a mode at N and its lock vctrl."""
    return blocks.small_signal_gain(measured["currents"], measured["transferred"], mode, scale_code(ratio), vctrl,
                                    *measured["transfer_point"])


def loop_margins(corner, measured, bands):
    """Phase margins at N = 8, 10 and 12 and the loop gain over N = 8 to 12, both modes, on the
    small-signal pump gain."""
    vdd = corner["vdd"]
    filtered, curves = measured["filtered"], measured["curves"]
    delay = 1 / (2 * pll.REFERENCE_HZ)
    modes = {"narrow": (filtered["r_narrow"], loopgain.NOMINAL_NARROW),
             "wide": (filtered["r_wide"], loopgain.NOMINAL_WIDE)}
    margins = {mode: {} for mode in modes}
    ratios = {mode: {} for mode in modes}
    for ratio in range(8, 13):
        band = bands.get(ratio, measured["points"][ratio][0])
        vctrl, kvco = blocks.lock_point(curves, band, ratio, vdd)
        for mode, (resistance, nominal) in modes.items():
            i_eff = small_signal_gain(measured, mode, ratio, vctrl)
            ratios[mode][ratio] = loopgain.gain_ratio(i_eff, resistance, kvco, ratio, nominal)
            if ratio in RATIOS:
                margins[mode][ratio] = loopgain.margin(i_eff, resistance, filtered["c1"], filtered["c2"],
                                                       kvco, ratio, delay)

    for mode in modes:
        for ratio, value in ratios[mode].items():
            print(f"model_gain_ratio_{mode}_n{ratio} = {value:.3f}")
        print(f"model_gain_ratio_{mode}_min = {min(ratios[mode].values()):.3f}")
        print(f"model_gain_ratio_{mode}_max = {max(ratios[mode].values()):.3f}")
        for ratio, (frequency, degrees) in margins[mode].items():
            print(f"model_crossover_{mode}_n{ratio}_mhz = {frequency / 1e6:.3f}")
            print(f"model_margin_{mode}_n{ratio}_deg = {degrees:.2f}")
    every = [value for mode in modes for value in ratios[mode].values()]
    print("# loop_gain_min and loop_gain_max: I_eff R K_VCO / N over its design value with the small-signal "
          "pump gain, K_VCO at the lock point of the model's band, N = 8 to 12 in both modes")
    print(f"loop_gain_min = {min(every):.3f}")
    print(f"loop_gain_max = {max(every):.3f}")
    print("# pm_narrow_deg and pm_wide_deg: continuous-time loop of the model's parameters with the T/2 "
          "sampling delay, at the band the model's search took and its lock point, worst of N = 8, 10 and 12")
    print(f"pm_narrow_deg = {loopgain.worst(margins['narrow'])[1][1]:.2f}")
    print(f"pm_wide_deg = {loopgain.worst(margins['wide'])[1][1]:.2f}")
    return margins, ratios


def jitter_budget(corner, measured, bands):
    """Integrated jitter at 500 MHz in narrow mode, by source, at this corner's own loop gain."""
    vdd = corner["vdd"]
    ratio = NOMINAL_RATIO
    band = bands[ratio]
    vctrl, kvco = blocks.lock_point(measured["curves"], band, ratio, vdd)
    filtered = measured["filtered"]
    loop = {"i_eff": small_signal_gain(measured, "narrow", ratio, vctrl), "r": filtered["r_narrow"],
            "c1": filtered["c1"], "c2": filtered["c2"],
            "kvco": kvco, "ratio": ratio, "delay": 1 / (2 * pll.REFERENCE_HZ)}
    result = jitter.estimate(corner, band, vctrl, loop, measured["detected"]["t_reset"], jobs=JOBS)
    jitter.write_table(Path(corner["folder"]) / "phase_noise.txt", result, corner["name"])

    carrier = result["carrier"]
    print(f"jitter_isf_fit_residual_ps = {result['kick_residual'] * 1e12:.3f}")
    print(f"jitter_ring_fit_error_pct = {100 * (1 / (result['period'] * carrier) - 1):.3f}")
    print(f"jitter_gain_vbn_mhz_per_v = {result['gains'][0] / 1e6:.1f}")
    print(f"jitter_gain_vbp_mhz_per_v = {result['gains'][1] / 1e6:.1f}")
    print(f"jitter_output_isf_mean_ps_per_fc = {result['anchor'] * 1e-3:.4f}")
    print("# ring phase noise and jitter: estimates from .noise at the ring's bias points and the ISF of "
          f"{jitter.KICKS_PER_NODE * (1 + len(result['stage']['internal']))} charge kicks in one transient; ngspice "
          "has no periodic noise analysis and its devices are silent in transient")
    print(f"ring_l1mhz_dbc = {result['ring_offset_dbc']:.2f}")
    total = result["total"]
    for name, value in result["jitter"].items():
        print(f"jitter_{name}_ps = {value * 1e12:.3f}")
        print(f"jitter_{name}_share_pct = {100 * value ** 2 / total ** 2:.1f}")
    print(f"# jitter_ps: integrated 10 kHz to 25 MHz at {carrier / 1e6:.0f} MHz in narrow mode, every source "
          f"shaped by this corner's loop (model estimate)")
    print(f"jitter_ps = {total * 1e12:.3f}")
    return result


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60


def main():
    corner = ngspice.corner()
    print(f"# block measurements on transistors at {corner['name']}; every figure below named model "
          f"comes from the real-number model or the loop analysis fitted to them")
    measured = measure_blocks(corner)
    spent = [cpu_minutes()]

    # A model run that stops (a loop that never settles, for example) leaves cold_lock_us and
    # relock_us unprinted, so those rows fail, while the margins and the jitter budget, which
    # need no model run, are still printed at the bands of the fitted curves' search rule.
    try:
        bands = run_model(corner, measured)
    except model.ModelError as error:
        print(f"model runs not finished: {error}", file=sys.stderr)
        print(f"# model runs not finished ({error}); cold_lock_us and relock_us are not printed, and "
              f"the margins use the bands of the fitted curves' search rule")
        bands = {ratio: int(measured["points"][ratio][0]) for ratio in RATIOS}
    spent.append(cpu_minutes())
    loop_margins(corner, measured, bands)
    jitter_budget(corner, measured, bands)
    spent.append(cpu_minutes())
    print(f"# CPU minutes: block runs {spent[0]:.2f}, model runs {spent[1] - spent[0]:.2f}, "
          f"jitter runs {spent[2] - spent[1]:.2f}")
    print(f"cpu_minutes = {spent[2]:.2f}")


if __name__ == "__main__":
    main()
