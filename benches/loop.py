#!/usr/bin/env python3
# ==============================================================================
#  loop.py                   settling run with a fitted oscillator and divider
# ==============================================================================

import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from spora import blocks, fit, lock, model, ngspice, pll, timing  # noqa: E402

RATIO            = 10
TARGET_HZ        = RATIO * pll.REFERENCE_HZ
PERIOD_S         = 1 / pll.REFERENCE_HZ
FIT_SHARES       = (0.0, 0.25, 0.5, 0.75)
FIT_STOP_S       = 20e-9
FIT_SETTLE_S     = 8e-9
DIVIDER_AFTER_S  = 5e-9
FIT_TOP_HZ       = 800e6
FIT_RESIDUAL_MAX = 0.005
START_ERROR_S    = 300e-12
REF_DELAY_S      = 5e-9
RESET_S          = 30e-9
CYCLES           = 200
PHASE_STEP_S     = 200e-12
STEP_CYCLES      = {"narrow": 50, "wide": 25}
MODEL_CYCLES     = 300
STEP_LIMIT_S     = {"settle": 0.2e-9, "narrow": 0.05e-9, "wide": 0.05e-9}
SHARPNESS        = 5
EDGE_STEP_S      = 50e-12
BIAS_CYCLES      = 5
PRESET_CYCLES    = 2
TRACED           = ["v(refsrc)", "v(wave)", "v(lock)", "v(wide)", "v(vctrl)", "v(release)"]

# The step runs take 0.05 ns steps at trtol 1, the tolerance that the settling run's XSPICE bridges
# force on it. At ngspice's default trtol and 0.2 ns the narrow step run missed a converged run by
# up to 22 ps, and in wide mode the 16 times larger pump current turned the pulse-width error of a
# step into glitches of 3 mV on C2 and 40 ps in the time error.


# ------------------------------------------------------------------------------
#  Oscillator fit and divider delay
# ------------------------------------------------------------------------------

def fitted_oscillator(corner):
    """Band by the band-search rule, a quadratic through the band's points, its worst residual
    (share of the target) and the divider delay of the run nearest the target.

    The points span the lower three quarters of the window, where the loop runs from the
    middle preset to its lock point. The ring's curve bends over in the top quarter, and a
    quadratic through the whole window misses it by about 0.5 %.
    """
    vdd = corner["vdd"]
    low, high = pll.window(vdd)
    step = pll.ring_step(FIT_TOP_HZ)
    band, tops = pll.reaching_band(corner, RATIO, FIT_STOP_S, step, FIT_SETTLE_S, prefix="fit")
    for candidate, (hertz, _) in sorted(tops.items()):
        print(f"fit_b{candidate}_top_mhz = {hertz / 1e6:.4f}")

    voltages = [low + share * (high - low) for share in FIT_SHARES]
    tables = pll.ring_runs(corner, [(f"fit_b{band}_{index}", band, vctrl) for index, vctrl in enumerate(voltages)],
                           RATIO, FIT_STOP_S, pll.ring_step(tops[band][0]))
    runs = [(vctrl, tables[f"fit_b{band}_{index}"]) for index, vctrl in enumerate(voltages)]
    points = [(vctrl, pll.frequency(table, "v(ph0)", vdd, FIT_SETTLE_S)) for vctrl, table in runs]
    nearest = min(range(len(points)), key=lambda index: abs(points[index][1] - TARGET_HZ))
    delay = pll.divider_delay(runs[nearest][1], vdd, DIVIDER_AFTER_S)

    coeffs = fit.quadratic(points)
    tops_hz = {candidate: hertz for candidate, (hertz, _) in tops.items()}
    return band, coeffs, points, fit.residual(coeffs, points) / TARGET_HZ, delay, tops_hz


# ------------------------------------------------------------------------------
#  Edge delays at the PFD inputs
# ------------------------------------------------------------------------------

def behavioural_divider(vdd, phase, delay):
    """Divider output from the integrated phase, through a source resistance into a kit buffer."""
    return f"""bwave wave 0 v = {vdd / 2} * (1 + tanh({SHARPNESS} * sin(2 * pi * ({pll.REFERENCE_HZ:.9e} * (time - {delay:.6e})
+ + {phase}))))
rfbsrc wave fbin {pll.SOURCE_OHM}
xfbbuf fb fbin vdd 0 sg13g2_buf_2"""


def edge_deck(corner):
    """Reference and feedback paths into the PFD and PWD, both free of the loop."""
    vdd = corner["vdd"]
    return f"""* edge delays
{pll.includes(corner)}

{pll.supplies(vdd)}
{pll.clock_source("ref", vdd, REF_DELAY_S)}
{behavioural_divider(vdd, 0.25, 0)}
xpfd ref fb up dn vdd 0 spora_pfd
xpwd up dn ref quiet wpulse vdd 0 spora_pwd
xrelease release releaseb ref 0 vdd vdd 0 sg13g2_dfrbp_1

.option trtol=1
.tran {EDGE_STEP_S:.3e} {REF_DELAY_S + 2.5 * PERIOD_S:.9e} 0 {EDGE_STEP_S:.3e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata edges.txt v(refsrc) v(ref) v(wave) v(fb)
.endc
.end
"""


def edge_delays(corner):
    """Delays (s) of the reference path, source to ref, and the divider's output path, wave to fb."""
    vdd = corner["vdd"]
    table = pll.run_table(edge_deck(corner), corner["folder"], "edges", ["v(refsrc)", "v(ref)", "v(wave)", "v(fb)"])
    paths = []
    for source, node in (("v(refsrc)", "v(ref)"), ("v(wave)", "v(fb)")):
        starts = pll.rising(table, source, vdd, 2)
        ends = pll.rising(table, node, vdd, 2)
        paths.append(float(np.mean(ends[:2] - starts[:2])))
    return tuple(paths)


# ------------------------------------------------------------------------------
#  Settling run
# ------------------------------------------------------------------------------

def controller_build(folder, name, force):
    """The controller RTL built for one run: enabled with N at reset, short waits, force bits as given."""
    vvp = Path(folder) / f"{name}.vvp"
    parameters = {"RESET_CONTROL": RATIO << 1 | 1, "RESET_FORCE": force,
                  "BIAS_CYCLES": BIAS_CYCLES, "PRESET_CYCLES": PRESET_CYCLES}
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "spora_ctrl"]
    command += [f"-Pspora_ctrl.{key}={value}" for key, value in parameters.items()]
    command += [str(path) for path in sorted((pll.ROOT / "rtl").glob("*.sv"))]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode or not vvp.is_file():
        raise ngspice.SimulationError(f"iverilog failed on the controller: {result.stderr.strip()}")
    return vvp


def loop_deck(corner, name, band, coeffs, delays, start_error, cycles, mode=None, vctrl=None):
    """Transistor pump path and bias, fitted oscillator and divider, under the controller RTL
    (mode None) or with the mode forced and no logic acting ("narrow", "wide").

    The feedback phase ahead of the reference, in reference cycles, is the start phase plus
    v(phase). v(phase) stands still until release, which a kit flip-flop raises at the first
    reference edge after the pumps are enabled, so the loop starts on that edge with exactly
    start_error of phase error. With vctrl given, the filter starts charged to it.
    """
    vdd = corner["vdd"]
    c0, c1, c2 = coeffs
    divider_delay, ref_path, fb_path = delays
    scale1, scale0 = pll.pump_scale(RATIO)

    # feedback edge start_error after a reference edge at the PFD
    wave_delay = divider_delay - fb_path
    ref_edge = REF_DELAY_S + pll.EDGE_S / 2 + ref_path
    phase = -pll.REFERENCE_HZ * (ref_edge + start_error - wave_delay - fb_path)
    phase -= round(phase)

    if mode is None:
        controls = f"""* controller RTL, register port tied off
.model spora_ctrl_rtl d_cosim simulation="ivlng" sim_args=["./{name}.vvp"] delay=1e-12
{pll.step_source("rst_n", vdd, RESET_S)}
xctrl ref rst_n fb quiet wpulse 0 0 0 0 0 0 0 0 0 0 0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ pd en wide preset level1 level0 band1 band0 div2 div1 div0 scale1 scale0 lock cal_fail vdd 0 spora_ctrl_cosim"""
    else:
        # Band and mode forced and the preset done: the controller's outputs stay constant.
        # The pumps are on from the start, since their bias takes hundreds of ns to settle
        # after an enable.
        levels = {"pd": 0, "en": 1, "wide": int(mode == "wide"), "preset": 0, "level1": 0, "level0": 1,
                  "band1": band >> 1, "band0": band & 1, "scale1": scale1, "scale0": scale0, "lock": 1}
        controls = "* controls held, band and mode forced\n"
        controls += "\n".join(f"v{node} {node} 0 {vdd * level}" for node, level in levels.items())

    return f"""* {name}
{pll.includes(corner, "spora_core", "spora_ctrl_cosim")}

* supplies and reference
{pll.supplies(vdd)}
{pll.clock_source("ref", vdd, REF_DELAY_S)}

{controls}

* bias, PFD, PWD, pumps and filter on transistors, replica bias as the filter's load
xpath ref fb pd en wide preset level1 level0 scale1 scale0 up dn quiet wpulse vctrl ib_vco vdd 0 spora_pump_path
xvcobias vctrl band1 band0 pd ib_vco vbp vbn vdd 0 spora_vco_bias

* release at the first reference edge with the pumps on
xrelease release releaseb ref en vdd vdd 0 sg13g2_dfrbp_1

* fitted oscillator and divider
* The integrator runs in picofarads. Its charge then stays far below chgtol, so its
* truncation error, which is second order on a smooth current, never cuts the time
* step, and v(phase) starts at zero, so that reltol sets no floor on its accuracy.
bfreq 0 phase i = 1e-12 * v(release) / {vdd} * (({c0:.9e} + {c1:.9e} * v(vctrl) + {c2:.9e} * v(vctrl) * v(vctrl))
+ / {RATIO} - {pll.REFERENCE_HZ:.9e})
cphase phase 0 1p
rphase phase 0 1e15
{behavioural_divider(vdd, f"{phase:.9e} + v(phase)", wave_delay)}

.ic v(phase)=0 v(release)=0
{pll.initial_conditions("xpath", vdd / 2 if vctrl is None else vctrl, vdd, klu=True)}
.option trtol=1
* KLU, about twice as fast here as ngspice's default solver, with 1 TOhm from
* every node and gmin stepping from the start for the operating point
* (failure note 11.1)
.options klu rshunt=1e12 noopiter
.tran 20p {cycles * PERIOD_S:.9e} 0 {STEP_LIMIT_S[mode or 'settle']:.3e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {name}.txt {" ".join(TRACED)}
.endc
.end
"""


def released_record(table, vdd, stop, delays):
    """The first judged reference edge (s), the per-cycle record from it, and the error (s) of the
    cycle before it, while the phase stood still (nan when the release came at the first edge).

    Edges are read before the kit buffers that drive the PFD, at the reference source and the
    divider's wave, and moved by the buffer paths measured at fine steps. The buffers' own
    edges are too fast for the run's time step to place within a few ps.
    """
    _, ref_path, fb_path = delays
    released = pll.rising(table, "v(release)", vdd, 1)[0]
    ref = pll.rising(table, "v(refsrc)", vdd, 2) + ref_path
    fb = pll.rising(table, "v(wave)", vdd, 2) + fb_path
    first = ref[ref >= released - 0.1 * PERIOD_S][0]
    record = lock.cycle_record(table["time"], table["v(vctrl)"], table["v(wide)"], table["v(lock)"],
                               ref[ref >= first], fb, vdd, stop)
    before = ref[(ref < first) & (ref > first - 1.5 * PERIOD_S)]
    held = timing.time_error(np.append(before, first), fb)[0] if before.size else float("nan")
    return first, record, held


def model_parameters(corner, band, coeffs, tops, lock_vctrl, divider_delay):
    """The model's parameter file from block runs at this corner and the loop bench's own fit.

    The step cases force the fitted band. Each other band gets that curve shifted to its own
    measured top of the window, since the model wants every band and in order.
    """
    vdd = corner["vdd"]
    high = pll.window(vdd)[1]
    missing = [other for other in range(blocks.BANDS) if other not in tops]
    if missing:
        # one at a time, beside the settling run
        tables = pll.ring_runs(corner, [(f"top_b{other}", other, high) for other in missing], RATIO, FIT_STOP_S,
                               pll.ring_step(FIT_TOP_HZ), parallel=1)
        tops = {**tops, **{other: pll.frequency(tables[f"top_b{other}"], "v(ph0)", vdd, FIT_SETTLE_S)
                           for other in missing}}
    c0, c1, c2 = coeffs
    curves = {other: {"coeffs": (c0 + tops[other] - tops[band], c1, c2)} for other in range(blocks.BANDS)}

    scale1, scale0 = pll.pump_scale(RATIO)
    code = 2 * scale1 + scale0
    currents = blocks.pump_currents(corner)
    detected = blocks.detector(corner, lock_vctrl, code)
    filtered = blocks.filter_values(corner)

    # pump transfer one mode at a time, beside the settling run
    transferred = blocks.pump_transfer(corner, lock_vctrl, code, band, jobs=1)
    for line in blocks.transfer_figures(transferred, currents, code, lock_vctrl):
        print(line)
    values = blocks.model_parameters(corner, curves, currents, detected, filtered, transferred, divider_delay,
                                     code, lock_vctrl)
    path = Path(corner["folder"]) / "model.params"
    blocks.write_parameters(path, values, f"SPORA loop model parameters at {corner['name']}, written by the loop\n"
                                          f"bench. Band {band} is fitted, the others are its curve moved to\n"
                                          f"their measured tops, and the step runs force band {band}.")
    return path, values


def main():
    corner = ngspice.corner()
    vdd, folder = corner["vdd"], Path(corner["folder"])
    low, high = pll.window(vdd)

    # oscillator and divider at this corner
    band, coeffs, points, residual, divider_delay, tops = fitted_oscillator(corner)
    for vctrl, hertz in points:
        print(f"fit_b{band}_{vctrl:.3f}v_mhz = {hertz / 1e6:.4f}")
    lock_vctrl = fit.solve(coeffs, TARGET_HZ, low, points[-1][0])
    print(f"band = {band}")
    print(f"fit_residual_pct = {residual * 100:.4f}")
    print(f"kvco_mhz_per_v = {fit.gain(coeffs, lock_vctrl) / 1e6:.2f}")
    print(f"divider_delay_ps = {divider_delay * 1e12:.2f}")
    if residual > FIT_RESIDUAL_MAX:
        raise ngspice.SimulationError(f"the tuning curve leaves a point {residual * 100:.3f} % off its fit, "
                                      f"{FIT_RESIDUAL_MAX * 100:.2f} % or less needed")

    # settling run under the controller, with the step runs and the model's block runs beside it
    delays = (divider_delay, *edge_delays(corner))
    controller_build(folder, "settle", band << 1 | 1)
    started = ngspice.start(loop_deck(corner, "settle", band, coeffs, delays, START_ERROR_S, CYCLES), folder, "settle")
    steps = {}
    for mode, cycles in STEP_CYCLES.items():
        name = f"step_{mode}"
        deck = loop_deck(corner, name, band, coeffs, delays, PHASE_STEP_S, cycles + 1, mode=mode,
                         vctrl=lock_vctrl)
        steps[mode] = pll.run_table(deck, folder, name, TRACED), cycles + 1
    # A block run that cannot give a model parameter leaves the model rows without figures,
    # so they fail, while the settling run is still judged.
    try:
        params, values = model_parameters(corner, band, coeffs, tops, lock_vctrl, divider_delay)
    except (ngspice.SimulationError, ValueError) as error:
        params, values = None, None
        print(f"model comparison not made: {error}", file=sys.stderr)
    ngspice.finish(started)
    table = pll.waves.read_table(folder / "settle.txt", TRACED)

    # start state at the release edge
    first, record, start_phase = released_record(table, vdd, CYCLES * PERIOD_S, delays)
    start_vctrl = float(np.interp(first, table["time"], table["v(vctrl)"]))
    start_frequency = fit.evaluate(coeffs, start_vctrl) / TARGET_HZ - 1
    print(f"start_phase_error_ps = {start_phase * 1e12:.2f}")
    print(f"start_frequency_error_pct = {start_frequency * 100:.3f}")

    # lock judgement
    lock.write_record(folder / "settle.cycles", record, f"settling run at {corner['name']}")
    verdict = lock.judge(record, vdd)
    locked_at = record.time[np.flatnonzero(record.lock)]
    print(f"te_start_ps = {record.error[0] * 1e12:.2f}")
    if locked_at.size:
        print(f"lock_time_us = {(locked_at[0] - first) * 1e6:.4f}")
    for name, value, scale, digits in (("slope_ps_per_cycle", verdict.slope, 1e12, 4),
                                       ("residual_ps", verdict.residual, 1e12, 3),
                                       ("vctrl_lock_v", verdict.vctrl, 1, 5),
                                       ("vctrl_range_mv", verdict.vctrl_range, 1e3, 4),
                                       ("static_offset_ps", verdict.offset, 1e12, 3)):
        if np.isfinite(value):
            print(f"{name} = {value * scale:.{digits}f}")
    for reason in verdict.failures:
        print(f"not locked: {reason}", file=sys.stderr)
    print(f"locked = {int(verdict.locked)}")

    # the same steps on transistors and on the model
    for mode, (steps_table, cycles) in steps.items():
        _, step_record, _ = released_record(steps_table, vdd, cycles * PERIOD_S, delays)
        lock.write_record(folder / f"step_{mode}.cycles", step_record, f"{mode} step run at {corner['name']}")
        print(f"step_{mode}_start_ps = {step_record.error[0] * 1e12:.2f}")
        print(f"step_{mode}_last_ps = {step_record.error[-1] * 1e12:.2f}")
        if params is None:
            continue
        plusargs = (f"band={band}", f"mode={mode}", f"phase_ps={PHASE_STEP_S * 1e12:g}", f"cycles={MODEL_CYCLES}")
        try:
            modelled = model.run(params, "step", folder, f"model_{mode}", ratio=RATIO, trace=True, plusargs=plusargs)
        except model.ModelError as error:
            print(f"model comparison in {mode} mode not made: {error}", file=sys.stderr)
            continue
        difference = timing.step_difference(step_record.error, modelled["trace"]["error"], PHASE_STEP_S)
        print(f"model_{mode}_last_ps = {modelled['trace']['error'][cycles - 1] * 1e12:.2f}")
        print(f"model_error_{mode}_pct = {difference * 100:.2f}")
    if values is not None:
        print(f"model_t_offset_ps = {values['t_offset'] * 1e12:.2f}")
        print(f"model_t_offset_wide_ps = {values['t_offset_wide'] * 1e12:.2f}")
        print(f"model_t_reset_ps = {values['t_reset'] * 1e12:.1f}")

    # CPU of the bench and its runs
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


if __name__ == "__main__":
    main()
