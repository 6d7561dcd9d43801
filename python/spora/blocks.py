# ==============================================================================
#  blocks.py                 block measurements for the loop model
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from . import edges, fit, ngspice, pll, timing, transfer, waves

# ------------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------------

BANDS           = 4
TUNING_POINTS   = 4
STEPS_PER_CYCLE = 50
LEAD_CYCLES     = 6
MEASURE_CYCLES  = 4
SETTLE_LIMIT    = 0.003
RESIDUAL_LIMIT  = 0.01
SEARCH_COUNT    = 34
SEARCH_WINDOW   = 32
TOO_FAST_COUNT  = 33

# The oscillator bias settles for about 7 ns after a start at the slow corner,
# hence six lead cycles. Its tuning curve is straight over the lower part of
# the window and bends over near the top, where a quadratic misses it by up to
# about 0.55 %, so the fit's bound is 1 %.

# First guesses of the band bottoms (Hz). A wrong guess costs one more run.
FIRST_GUESS_HZ  = 330e6
BAND_RATIO      = 1.18
POINT_RATIO     = 1.14
GUESS_MARGIN    = 1.1

# The pump's ibias input is a diode-connected PMOS in every ring deck
PUMP_INPUT      = "xcpload ib_cp ib_cp vdd vdd sg13_lv_pmos w=8u l=2u ng=2"

# Pump switch states as (up, dn, wide). The pump makes upb and dnb itself, so
# every state has one main and one sub leg on (see pump_table).
PUMP_STATES     = {"up": (1, 0, 0), "down": (0, 1, 0), "idle": (0, 0, 0),
                   "up_wide": (1, 0, 1), "down_wide": (0, 1, 1)}
SUB_SHARE       = 2 / 25
SCALE_CODES     = 4
PUMP_POINTS     = 5

NUMBER          = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def run_all(decks, folder, jobs):
    """Run {name: deck} with at most jobs ngspice processes at once; {name: log}."""
    if int(jobs) != jobs or jobs < 1:
        raise ValueError(f"jobs must be a whole number of one or more, not {jobs!r}")
    pending, running, logs = list(decks.items()), [], {}
    try:
        while pending or running:
            while pending and len(running) < jobs:
                name, deck = pending.pop(0)
                running.append(ngspice.start(deck, folder, name))
            started = running.pop(0)
            logs[started[0]] = ngspice.finish(started)
    finally:
        for name, _, log, process in running:
            process.kill()
            process.wait()
            log.close()
    return logs


def printed(log, names):
    """Values printed as `name = number` in an ngspice log, the last of each."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M | re.I)
        if not found:
            raise ngspice.SimulationError(f"the run printed no value of {name}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"{name} is not finite ({found[-1]})")
        values[name] = value
    return values


def rail(bit):
    return "vdd" if bit else "0"


def control(label, vectors, analysis):
    """The .control block that runs the analysis and writes the traced vectors."""
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
{analysis}
wrdata {label}.txt {" ".join(vectors)}
.endc
.end
"""


# ------------------------------------------------------------------------------
#  Ring and clock
# ------------------------------------------------------------------------------

def ring_deck(corner, label, band, vctrl, stop, step, vectors, ratio=None, extra=""):
    """The ring with its phase buffers and sampler loads, at a fixed vctrl.

    With ratio, the feedback divider taps ph0 and drives a PFD input, as in
    the core. extra holds more lines for the deck (kicks, probes).
    """
    vdd = corner["vdd"]
    levels = ["spora_sampler_load", "spora_ring"] + (["spora_divider"] if ratio else [])
    start = [f"v(xring.{node})={share * vdd:.4f}" for node, share in pll.RING_START]
    divider = ""
    if ratio:
        p2, p1, p0 = pll.divider_bits(ratio)
        divider = (f"xdiv ph0 {rail(p2)} {rail(p1)} {rail(p0)} fb vdd 0 spora_divider\n"
                   f"xpfd 0 fb up dn vdd 0 spora_pfd\n")
        start += [f"v(xdiv.{node})={share * vdd:.4f}" for node, share in pll.DIVIDER_START]
        start += [f"v(xpfd.{node})={share * vdd:.4f}" for node, share in pll.PFD_START]
    initial = ".ic " + "\n+ ".join(" ".join(start[index:index + 4]) for index in range(0, len(start), 4))
    return f"""* {label}
{pll.includes(corner, *levels)}

* supplies, control and bias
{pll.supplies(vdd)}
vctrl vctrl 0 {vctrl:.6f}
xbias 0 ib_cp ib_vco vdd 0 spora_bias
{PUMP_INPUT}

* ring, buffers and loads
xring vctrl {rail(band >> 1)} {rail(band & 1)} 0 ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 spora_ring
{pll.sampler_loads()}
{divider}{extra}
{initial}
.tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}

{control(label, vectors, "run")}"""


def cycle_plan(guess_hz):
    """Stop time and largest step (s) for a ring run expected near guess_hz."""
    stop = (LEAD_CYCLES + MEASURE_CYCLES + 0.6) / (guess_hz / GUESS_MARGIN)
    return stop, 1 / (STEPS_PER_CYCLE * guess_hz * GUESS_MARGIN)


def ring_frequency(table, vdd, step):
    """Frequency (Hz) of ph0 over the measured cycles, checked for settling and time steps.

    Returns (frequency, None), or (frequency, reason) when the run must be
    repeated with steps for that frequency, or raises when it cannot serve.
    """
    rises = pll.rising(table, "v(ph0)", vdd, 0)
    if rises.size < LEAD_CYCLES + MEASURE_CYCLES + 1:
        if rises.size >= 3:
            return (rises.size - 1) / (rises[-1] - rises[0]), f"only {rises.size} ph0 edges"
        raise ngspice.SimulationError(f"ring gave {rises.size} ph0 edges")
    periods = np.diff(rises)
    measured = periods[LEAD_CYCLES:LEAD_CYCLES + MEASURE_CYCLES]
    frequency = 1 / measured.mean()
    if 1 / (STEPS_PER_CYCLE * frequency) < step * 0.999:
        return frequency, f"{1 / (frequency * step):.0f} steps a cycle"

    # Settling: the two halves of the window agree. The period alternates by
    # up to 1 % from cycle to cycle after the start, so halves of two cycles
    # are compared.
    halves = measured[:MEASURE_CYCLES // 2].mean(), measured[MEASURE_CYCLES // 2:].mean()
    drift = abs(halves[0] / halves[1] - 1)
    if drift > SETTLE_LIMIT:
        raise ngspice.SimulationError(f"ring period still moves {100 * drift:.2f} % across cycles "
                                      f"{LEAD_CYCLES + 1} to {LEAD_CYCLES + MEASURE_CYCLES} "
                                      f"(limit {100 * SETTLE_LIMIT:.1f} %)")
    return frequency, None


def tuning_points(vdd, count=TUNING_POINTS):
    low, high = pll.window(vdd)
    return list(np.linspace(low, high, count))


def tuning_curves(corner, jobs=2, count=TUNING_POINTS):
    """Ring frequency at count vctrl points of every band, runs side by side.

    Returns {band: {"points": [(vctrl, Hz)], "coeffs": (c0, c1, c2),
    "residual": largest share of the fit's miss}}. A residual above
    RESIDUAL_LIMIT raises, since the quadratic then does not describe the ring.
    """
    vdd, folder = corner["vdd"], Path(corner["folder"])
    vctrls = tuning_points(vdd, count)
    guesses = {band: FIRST_GUESS_HZ * BAND_RATIO ** band for band in range(BANDS)}
    points = {band: [] for band in range(BANDS)}

    # one wave a vctrl point, each band's guess from its last point
    for index, vctrl in enumerate(vctrls):
        todo = dict(guesses)
        for attempt in range(2):
            decks = {}
            for band, guess in todo.items():
                stop, step = cycle_plan(guess)
                decks[f"tune_b{band}_v{index}"] = (ring_deck(corner, f"tune_b{band}_v{index}", band, vctrl,
                                                             stop, step, ["v(ph0)"]), step)
            run_all({name: deck for name, (deck, _) in decks.items()}, folder, jobs)
            again = {}
            for band in todo:
                name = f"tune_b{band}_v{index}"
                table = waves.read_table(folder / f"{name}.txt", ["v(ph0)"])
                frequency, reason = ring_frequency(table, vdd, decks[name][1])
                if reason:
                    if attempt:
                        raise ngspice.SimulationError(f"{name}: {reason} after a second run")
                    again[band] = frequency
                    continue
                points[band].append((vctrl, frequency))
                guesses[band] = frequency * POINT_RATIO
            if not again:
                break
            todo = again

    curves = {}
    for band, pairs in points.items():
        coeffs = fit.quadratic(pairs)
        residual = max(abs(fit_value(coeffs, v) / f - 1) for v, f in pairs)
        if residual > RESIDUAL_LIMIT:
            raise ngspice.SimulationError(f"band {band}: the quadratic misses a point by {100 * residual:.2f} % "
                                          f"(limit {100 * RESIDUAL_LIMIT:.1f} %)")
        curves[band] = {"points": pairs, "coeffs": coeffs, "residual": residual}
    return curves


def fit_value(coeffs, vctrl):
    c0, c1, c2 = fit.check_coefficients(coeffs)
    return c0 + c1 * vctrl + c2 * vctrl ** 2


def search_band(curves, ratio, vdd, reference_hz=pll.REFERENCE_HZ):
    """Band that the search rule picks from the fitted curves, or None (cal_fail).

    A band reaches when it is sure to count SEARCH_COUNT feedback edges in
    SEARCH_WINDOW reference cycles with vctrl at the top of the window.
    """
    low, high = pll.window(vdd)
    target = ratio * reference_hz
    if fit_value(curves[0]["coeffs"], low) >= TOO_FAST_COUNT / SEARCH_WINDOW * target:
        return None
    for band in range(BANDS):
        if fit_value(curves[band]["coeffs"], high) >= SEARCH_COUNT / SEARCH_WINDOW * target:
            return band
    return None


def lock_point(curves, band, ratio, vdd, reference_hz=pll.REFERENCE_HZ):
    """(vctrl V, K_VCO Hz/V) where the band gives ratio times the reference."""
    coeffs = curves[band]["coeffs"]
    vctrl = fit.solve(coeffs, ratio * reference_hz, *pll.window(vdd))
    return vctrl, fit.gain(coeffs, vctrl)


def divider_delay(corner, band, vctrl, ratio=10, guess_hz=None):
    """Ring and divider at one vctrl: (ph0 frequency Hz, delay s from ph0 rising to fb rising).

    The divider starts three clock cycles before its first output edge, and
    the delay is read at the second, after the ring has settled.
    """
    folder = Path(corner["folder"])
    vdd = corner["vdd"]
    guess = guess_hz or ratio * pll.REFERENCE_HZ
    step = 1 / (STEPS_PER_CYCLE * guess * GUESS_MARGIN)
    stop = (ratio + 6) / (guess / GUESS_MARGIN)
    table = pll.run_table(ring_deck(corner, "divider", band, vctrl, stop, step, ["v(ph0)", "v(fb)"], ratio=ratio),
                          folder, "divider", ["v(ph0)", "v(fb)"])
    ph0 = pll.rising(table, "v(ph0)", vdd, LEAD_CYCLES + 3)
    fb = pll.rising(table, "v(fb)", vdd, 2)
    frequency = (ph0.size - 1 - LEAD_CYCLES) / (ph0[-1] - ph0[LEAD_CYCLES])
    if 1 / (STEPS_PER_CYCLE * frequency) < step * 0.999:
        raise ngspice.SimulationError(f"divider run took {1 / (frequency * step):.0f} steps a cycle")

    # second feedback edge against the ph0 edge before it
    counts = edges.counts_between(ph0, fb)
    if np.any(counts != ratio):
        raise ngspice.SimulationError(f"divider gave {counts.tolist()} ph0 cycles between fb edges, not {ratio}")
    before = ph0[ph0 < fb[1]][-1]
    return frequency, fb[1] - before


# ------------------------------------------------------------------------------
#  Pump currents
# ------------------------------------------------------------------------------

def pump_current_deck(corner, vctrls):
    """DC currents into vctrl of every pump state at every scale code, over the vctrl points.

    One DC sweep steps vctrl inside and a state number outside, and the
    switch and code inputs are decoded from the state number, so the whole
    table costs one operating point.
    """
    vdd = corner["vdd"]
    low, high = min(vctrls), max(vctrls)
    spacing = (high - low) / (len(vctrls) - 1)
    states = [(code, bits) for code in range(SCALE_CODES) for bits in PUMP_STATES.values()]
    inputs = ("up", "dn", "wide", "s1", "s0")
    decoders = []
    for position, name in enumerate(inputs):
        terms = [f"u(0.5-abs(v(state)-{number}))" for number, (code, bits) in enumerate(states)
                 if (bits + (code >> 1, code & 1))[position]]
        decoders.append(f"b{name} {name} 0 v = {vdd} * ({' + '.join(terms) or '0'})")
    newline = "\n"
    return f"""* pump currents
{pll.includes(corner)}

* supplies and bias, ib_vco into its replica-bias diode
{pll.supplies(vdd)}
xbias 0 ib_cp ib_vco vdd 0 spora_bias
xvcoload ib_vco ib_vco vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* switch and code levels from the state number
vstate state 0 0
{newline.join(decoders)}
xcp up dn wide vdd s1 s0 ib_cp icp vdd 0 spora_cp
vhold icp 0 {(low + high) / 2:.6f}

* At the slow corner a state change leaves a filter node of the pump without
* a DC path for one Newton step (singular matrix). 1 TOhm from every node
* removes it and moves the currents by a few pA.
.options rshunt=1e12

.control
set num_threads=1
dc vhold {low:.6f} {high + spacing / 10:.6f} {spacing:.6f} vstate 0 {len(states) - 1} 1
set wr_vecnames
set numdgt=10
wrdata pump_currents.txt i(vhold)
.endc
.end
"""


def pump_currents(corner, vctrls=None):
    """Pump currents (A, positive) by leg and scale code over evenly spaced vctrl points.

    Returns {"vctrl": array, "main": [code][point], "sub": ..., "wide": ...},
    each the mean of the source and sink of that leg in narrow mode, and for
    wide the main and wide legs together in wide mode (see pump_table).
    """
    vdd, folder = corner["vdd"], Path(corner["folder"])
    vctrls = np.asarray(vctrls if vctrls is not None else np.linspace(*pll.window(vdd), PUMP_POINTS))
    ngspice.run(pump_current_deck(corner, vctrls), folder, "pump_currents")
    return pump_table(np.loadtxt(folder / "pump_currents.txt", skiprows=1, ndmin=2), vctrls)


def pump_table(rows, vctrls):
    """Legs from the sweep's rows of (vctrl, current into vctrl), state by state and code by code.

    The pump's steering latches take only complementary inputs, so every
    state has a main and a sub leg on and only their differences are seen at
    vctrl: up gives I_M,src - I_S,snk, down I_S,src - I_M,snk and idle
    I_S,src - I_S,snk. The net current on each side follows exactly, and the
    sub pump's share of it is the design's finger ratio (SUB_SHARE), not a
    measurement.
    """
    vctrls = np.asarray(vctrls, dtype=float)
    rows = np.asarray(rows, dtype=float)
    expected = SCALE_CODES * len(PUMP_STATES) * vctrls.size
    if rows.shape != (expected, 2) or not np.all(np.isfinite(rows)):
        raise ngspice.SimulationError(f"pump sweep gave a table of shape {rows.shape}, {expected} rows of 2 expected")
    if not np.allclose(rows[:, 0].reshape(-1, vctrls.size), vctrls, atol=1e-6):
        raise ngspice.SimulationError("pump sweep points are not the vctrl points asked for")
    current = rows[:, 1].reshape(SCALE_CODES, len(PUMP_STATES), vctrls.size)
    state = {name: current[:, index, :] for index, name in enumerate(PUMP_STATES)}

    # net source and sink of each mode, the idle sub legs taken out
    idle = state["idle"]
    nets = {"main": (state["up"] - idle, idle - state["down"]),
            "wide": (state["up_wide"] - idle, idle - state["down_wide"])}
    result = {"vctrl": vctrls}
    for leg, (source, sink) in nets.items():
        bad = np.argwhere((source <= 0) | (sink <= 0))
        if bad.size:
            code, index = bad[0]
            raise ngspice.SimulationError(f"{leg} pump at code {code}, {vctrls[index]:.3f} V: net source "
                                          f"{source[code, index] * 1e6:.2f} uA, net sink {sink[code, index] * 1e6:.2f} uA")
        result[f"{leg}_net"] = (source + sink) / 2
    result["sub"] = SUB_SHARE * result["main_net"]
    result["main"] = result["main_net"] + result["sub"]
    result["wide"] = result["wide_net"] + result["sub"]

    # DC imbalance of each pump: the sub legs' from idle, the main legs' from the reset state
    result["sub_imbalance"] = idle
    result["main_imbalance"] = state["up"] + state["down"] - idle
    return result


def at_vctrl(currents, leg, code, vctrl):
    """One leg's current (A) at a scale code, interpolated at vctrl (V) inside the sweep."""
    sweep = currents["vctrl"]
    if not sweep[0] <= vctrl <= sweep[-1]:
        raise ValueError(f"vctrl {vctrl:.3f} V lies outside the pump sweep {sweep[0]:.3f} to {sweep[-1]:.3f} V")
    return float(np.interp(vctrl, sweep, currents[leg][code]))


# ------------------------------------------------------------------------------
#  Pump transfer
# ------------------------------------------------------------------------------
# The pump path of the core (bias, PFD, PWD, pump enable, pumps, filter) with
# the mode forced, its filter charged to the lock vctrl and the replica bias
# as its load. Reference and feedback come through 1 kOhm into kit buffers,
# with edges placed cycle by cycle by the error plan. The pump's charge is
# read at the path's ammeter, and the error at the PFD inputs.

TRANSFER_START  = 6e-9
TRANSFER_STEP   = 0.25e-9
TRANSFER_TRTOL  = 1
PROBE           = "i(v.xpath.vprobe)"
TRANSFER_TRACED = [PROBE, "v(ref)", "v(fb)", "v(vctrl)"]
MODES           = ("narrow", "wide")


def edge_source(name, vdd, rises, period):
    """A clock with rising edges at the given times (s), through 1 kOhm into a kit buffer."""
    corners = ["0 0"]
    for rise in rises:
        fall = rise + period / 2
        corners += [f"{rise - pll.EDGE_S / 2:.6e} 0", f"{rise + pll.EDGE_S / 2:.6e} {vdd}",
                    f"{fall - pll.EDGE_S / 2:.6e} {vdd}", f"{fall + pll.EDGE_S / 2:.6e} 0"]
    lines = [f"v{name}src {name}src 0 pwl("]
    for index in range(0, len(corners), 6):
        lines.append("+ " + " ".join(corners[index:index + 6]))
    lines[-1] += ")"
    return "\n".join(lines) + (f"\nr{name}src {name}src {name}in {pll.SOURCE_OHM}"
                               f"\nx{name}buf {name} {name}in vdd 0 sg13g2_buf_2")


def transfer_edges(period=1 / pll.REFERENCE_HZ):
    """Reference and feedback source edges (s) of the error plan, and each cycle's nominal error."""
    nominals = np.array(transfer.plan())
    ref = TRANSFER_START + period * np.arange(nominals.size)
    return ref, ref + nominals, nominals


def transfer_deck(corner, mode, vctrl, code, band, step=TRANSFER_STEP, tolerance=TRANSFER_TRTOL):
    vdd = corner["vdd"]
    period = 1 / pll.REFERENCE_HZ
    ref, fb, _ = transfer_edges(period)
    levels = {"pd": 0, "en": 1, "wide": int(mode == "wide"), "preset": 0, "level1": 0, "level0": 1,
              "scale1": code >> 1, "scale0": code & 1, "band1": band >> 1, "band0": band & 1}
    controls = "\n".join(f"v{node} {node} 0 {vdd * level}" for node, level in levels.items())
    stop = ref[-1] + 0.8 * period
    return f"""* pump transfer, {mode} mode
{pll.includes(corner, "spora_core")}

{pll.supplies(vdd)}

* reference and feedback by the error plan
{edge_source("ref", vdd, ref, period)}
{edge_source("fb", vdd, fb, period)}

* controls held: pumps on, mode forced, no preset
{controls}

* pump path, replica bias as the filter's load
xpath ref fb pd en wide preset level1 level0 scale1 scale0 up dn quiet wpulse vctrl ib_vco vdd 0 spora_pump_path
xvcobias vctrl band1 band0 pd ib_vco vbp vbn vdd 0 spora_vco_bias

{pll.initial_conditions("xpath", vctrl, vdd)}
.option trtol={tolerance}
.tran 10p {stop:.6e} 0 {step:.3e}

{control(f"transfer_{mode}", TRANSFER_TRACED, "run")}"""


def transfer_record(table, vdd, period=1 / pll.REFERENCE_HZ):
    """Nominal errors, PFD-input errors (s) and pump charges (C) of every cycle of a transfer run."""
    ref_sources, _, nominals = transfer_edges(period)
    ref = pll.rising(table, "v(ref)", vdd, nominals.size)
    fb = pll.rising(table, "v(fb)", vdd, nominals.size)
    if ref.size != nominals.size or fb.size != nominals.size:
        raise ngspice.SimulationError(f"transfer run gave {ref.size} reference and {fb.size} feedback edges, "
                                      f"{nominals.size} expected")
    errors = timing.time_error(ref, fb)
    charges = transfer.cycle_charges(table["time"], table[PROBE], ref_sources, period)
    return nominals, errors, charges


def pump_transfer(corner, vctrl, code, band, jobs=2, modes=MODES):
    """Pump charge a cycle against phase error in each mode, fitted.

    Returns {mode: {"record", "fit", "excess", "table", "unsettled", "skew",
    "scatter", "drift"}}. A line with no gain, or a lock point far outside
    the small-signal points, raises. The residual and the points whose
    charge has not settled are left for the bench to judge.
    """
    folder, vdd = Path(corner["folder"]), corner["vdd"]
    decks = {f"transfer_{mode}": transfer_deck(corner, mode, vctrl, code, band) for mode in modes}
    run_all(decks, folder, jobs)

    results = {}
    for mode in modes:
        table = waves.read_table(folder / f"transfer_{mode}.txt", TRANSFER_TRACED)
        nominals, errors, charges = transfer_record(table, vdd)
        record = transfer.points(nominals, errors, charges)
        fitted = transfer.small_signal(record)
        try:
            transfer.check(fitted)
        except ValueError as error:
            raise ngspice.SimulationError(f"{mode} pump transfer: {error}") from None
        offsets = errors - nominals
        quiet = np.interp(transfer_edges()[0] + 0.75 / pll.REFERENCE_HZ, table["time"], table["v(vctrl)"])
        results[mode] = {"record": record, "fit": fitted, "excess": transfer.excess(record, fitted),
                         "table": transfer.table(record, fitted),
                         "unsettled": transfer.unsettled(record, fitted.gain), "skew": float(np.mean(offsets)),
                         "scatter": float(np.max(np.abs(offsets - np.mean(offsets)))),
                         "drift": float(np.ptp(quiet))}
    return results


def transfer_figures(transferred, currents, code, vctrl):
    """Printable figures of a pump transfer, as `name = value` lines."""
    lines = []
    for mode, result in transferred.items():
        fitted = result["fit"]
        leg = "main" if mode == "narrow" else "wide"
        direct = at_vctrl(currents, leg, code, vctrl) - at_vctrl(currents, "sub", code, vctrl)
        name = f"transfer_{mode}"
        lines += [f"{name}_gain_ua = {fitted.gain * 1e6:.4f}",
                  f"{name}_gain_over_dc = {fitted.gain / direct:.4f}",
                  f"{name}_lock_ps = {fitted.lock * 1e12:.3f}",
                  f"{name}_residual_pct = {100 * fitted.residual:.3f}",
                  f"{name}_all_points_gain_ua = {transfer.all_points_gain(result['record']) * 1e6:.4f}",
                  f"{name}_skew_ps = {result['skew'] * 1e12:.3f}",
                  f"{name}_vctrl_drift_mv = {result['drift'] * 1e3:.3f}",
                  f"{name}_unsettled_points = {len(result['unsettled'])}"]
        for point in result["record"]:
            tag = TABLE_TAGS.get(round(point.nominal * 1e12), f"{'m' if point.nominal < 0 else 'p'}"
                                                              f"{abs(round(point.nominal * 1e12))}")
            drift, scatter, _ = transfer.settling(point, fitted.gain)
            lines += [f"{name}_{tag}_error_ps = {point.error * 1e12:.3f}",
                      f"{name}_{tag}_charge_fc = {point.charge * 1e15:.4f}",
                      f"{name}_{tag}_drift_ps = {drift * 1e12:.3f}"]
        for nominal, value in result["table"].items():
            lines.append(f"{name}_x_{TABLE_TAGS[nominal]}_ps = {value * 1e12:.3f}")
        if result["unsettled"]:
            lines.append(f"# {mode} transfer not settled at {', '.join(f'{value} ps' for value in result['unsettled'])}")
    lines.append(f"transfer_unsettled_points = {sum(len(result['unsettled']) for result in transferred.values())}")
    lines.append(f"transfer_residual_pct = {100 * max(result['fit'].residual for result in transferred.values()):.3f}")
    return lines


# ------------------------------------------------------------------------------
#  DC point
# ------------------------------------------------------------------------------
# Every switch state steers one main and one sub leg into vctrl, so at the
# lock point only differences show. With vctrl at a rail the opposite side
# carries no current: at vdd the idle state gives the sub sink and up and dn
# both high the main sink, and at 0 V the same states give the sources.

DC_STATES       = {"idle": (0, 0), "both": (1, 1), "up": (1, 0), "down": (0, 1)}


def dc_point_deck(corner, vctrl, code):
    vdd = corner["vdd"]
    cases = []
    for mode in MODES:
        for place, level, states in (("top", vdd, ("idle", "both")), ("bottom", 0.0, ("idle", "both")),
                                     ("lock", vctrl, ("up", "down"))):
            cases += [(f"{mode}_{state}_{place}", int(mode == "wide"), *DC_STATES[state], level)
                      for state in states]
    lines = []
    for name, wide, up, dn, level in cases:
        lines += [f"alter vwide dc = {vdd * wide}", f"alter vup dc = {vdd * up}", f"alter vdn dc = {vdd * dn}",
                  f"alter vhold dc = {level:.6f}", "op", f"let current = i(vhold)", f'echo "{name} = $&current"']
    body = "\n".join(lines)
    return f"""* pump DC point
{pll.includes(corner)}

{pll.supplies(vdd)}
xbias 0 ib_cp ib_vco vdd 0 spora_bias
xvcoload ib_vco ib_vco vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* switch levels, vctrl held
vup up 0 0
vdn dn 0 0
vwide wide 0 0
xcp up dn wide vdd {rail(code >> 1)} {rail(code & 1)} ib_cp icp vdd 0 spora_cp
vhold icp 0 {vctrl:.6f}

* as in the pump current sweep, for the slow corner's singular matrix
.options rshunt=1e12

.control
set num_threads=1
{body}
.endc
.end
"""


def pump_dc_point(corner, vctrl, code):
    """Absolute pump currents from the rails and the net currents at vctrl, both modes.

    Returns {mode: {"rails": {...}, "up": A, "down": A, "errors": {...}}},
    currents into vctrl positive.
    """
    log = ngspice.run(dc_point_deck(corner, vctrl, code), Path(corner["folder"]), "dc_point")
    names = [f"{mode}_{state}_{place}" for mode in MODES
             for state, place in (("idle", "top"), ("both", "top"), ("idle", "bottom"), ("both", "bottom"),
                                  ("up", "lock"), ("down", "lock"))]
    values = printed(log, names)
    result = {}
    for mode in MODES:
        rails = {"sub_sink": -values[f"{mode}_idle_top"], "main_sink": -values[f"{mode}_both_top"],
                 "sub_source": values[f"{mode}_idle_bottom"], "main_source": values[f"{mode}_both_bottom"]}
        up, down = values[f"{mode}_up_lock"], values[f"{mode}_down_lock"]
        try:
            errors = transfer.dc_errors(rails, up, down)
        except ValueError as error:
            raise ngspice.SimulationError(f"{mode} pump DC point: {error}") from None
        result[mode] = {"rails": rails, "up": up, "down": down, "errors": errors}
    return result


# ------------------------------------------------------------------------------
#  PFD reset delay and PWD thresholds
# ------------------------------------------------------------------------------
# One transient serves both. The PFD drives the PWD and the pump, which runs
# at its scale code into vctrl held at the lock point through 1 kOhm and a
# copy of C2. The PWD's thresholds move by tens of ps with the load on the
# PFD, so the whole pump is simulated. The first cycles have no phase error and give the
# pulse widths; the rest bisect each PWD threshold with the reference leading,
# one reference cycle a step. A bisection that ends at its bracket's edge is
# run again over the wider bracket; a bracket that starts at zero error is
# checked by the cycle without error instead.

ZERO_CYCLES     = 2
BISECT_STEPS    = 4
QUIET_BRACKETS  = ((0e-12, 360e-12), (0e-12, 1200e-12))
WIDE_BRACKETS   = ((120e-12, 600e-12), (0e-12, 2400e-12))
CLOCK_DELAY     = 2e-9
DETECTOR_STEP   = 0.5e-9

def detector_deck(corner, vctrl, code, quiet_bracket, wide_bracket):
    vdd = corner["vdd"]
    period = 1 / pll.REFERENCE_HZ
    high = period / 2 - pll.EDGE_S
    pulse = f"pulse(0 {vdd} {CLOCK_DELAY:.4e} {pll.EDGE_S} {pll.EDGE_S} {high:.6e} {period:.6e})"
    brackets = (quiet_bracket, wide_bracket)
    lows = " ".join(f"{bracket[0] * 1e12:g}" for bracket in brackets)
    highs = " ".join(f"{bracket[1] * 1e12:g}" for bracket in brackets)
    total = ZERO_CYCLES + 2 * BISECT_STEPS
    zero_end = CLOCK_DELAY + ZERO_CYCLES * period - 1e-9
    return f"""* PFD reset delay and PWD thresholds
{pll.includes(corner)}

{pll.supplies(vdd)}

* Reference and feedback through 1 kOhm into kit buffers. The PWD has its
* own copy of the reference, so ref and fb load the PFD equally.
vrefsrc refsrc 0 {pulse}
rrefsrc refsrc refin {pll.SOURCE_OHM}
xrefbuf ref refin vdd 0 sg13g2_buf_2
vclksrc clksrc 0 {pulse}
rclksrc clksrc clkin {pll.SOURCE_OHM}
xclkbuf clk clkin vdd 0 sg13g2_buf_2
vfbsrc fbsrc 0 {pulse}
rfbsrc fbsrc fbin {pll.SOURCE_OHM}
xfbbuf fb fbin vdd 0 sg13g2_buf_2

* PFD, PWD, pump in narrow mode and controller inputs
xbias 0 ib_cp ib_vco vdd 0 spora_bias
xvcoload ib_vco ib_vco vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xpfd ref fb up dn vdd 0 spora_pfd
xpwd up dn clk quiet wpulse vdd 0 spora_pwd
xcp up dn 0 vdd {rail(code >> 1)} {rail(code & 1)} ib_cp icp vdd 0 spora_cp
vhold hold 0 {vctrl:.6f}
rhold hold icp 1k
xchold icp 0 cap_cmim w=31.6e-6 l=31.6e-6
xquiet quietin quiet vdd 0 sg13g2_inv_1
xwide widein wpulse vdd 0 sg13g2_inv_1
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0

* A source is only ever moved later, because ngspice keeps a PULSE source's
* pending breakpoint after alter and misses an edge that moved earlier.
.control
set num_threads=1
compose low values {lows}
compose high values {highs}
let start_low = low
let start_high = high
let period = {period:.6e}
let td_ref = {CLOCK_DELAY:.4e}
let td_fb = {CLOCK_DELAY:.4e}
let vs = {vdd}
let vh = vs / 2

* cycles without phase error, widths from the last
stop when time > {zero_end:.6e}
tran 5p {CLOCK_DELAY + total * period:.6e} 0 {DETECTOR_STEP:.3e}
let t0 = td_ref + {ZERO_CYCLES - 1} * period - 1e-9
meas tran up_rise when v(up)=$&vh rise=1 td=$&t0
meas tran up_fall when v(up)=$&vh fall=1 td=$&t0
meas tran dn_rise when v(dn)=$&vh rise=1 td=$&t0
meas tran dn_fall when v(dn)=$&vh fall=1 td=$&t0
let width_up = up_fall - up_rise
let width_dn = dn_fall - dn_rise
echo "width_up = $&width_up"
echo "width_dn = $&width_dn"
meas tran clk_fall when v(clk)=$&vh fall=1 td=$&t0
let tb = clk_fall - 50e-12
meas tran quiet_zero find v(quiet) at=$&tb
meas tran wide_zero find v(wpulse) at=$&tb
let quiet_zero_high = quiet_zero gt vh
let wide_zero_high = wide_zero gt vh
echo "quiet_without_error = $&quiet_zero_high"
echo "wide_without_error = $&wide_zero_high"

* bisection with the reference leading, quiet then wide
let stage = 0
let n = 0
let k = {ZERO_CYCLES}
while stage lt 2
  let e = (low[stage] + high[stage]) / 2
  let td_fb = td_ref + e * 1e-12
  alter @vfbsrc[pulse] = [ 0 $&vs $&td_fb {pll.EDGE_S} {pll.EDGE_S} {high:.6e} $&period ]
  let t0 = td_ref + k * period - 1e-9
  let tp = t0 + 16e-9
  delete all
  stop when time > $&tp
  resume
  meas tran clk_fall when v(clk)=$&vh fall=1 td=$&t0
  let tb = clk_fall - 50e-12
  meas tran quiet_level find v(quiet) at=$&tb
  meas tran wide_level find v(wpulse) at=$&tb
  if stage eq 0
    let below = quiet_level gt vh
  else
    let below = wide_level lt vh
  end
  if below
    let low[stage] = e
  else
    let high[stage] = e
  end
  let n = n + 1
  if n eq {BISECT_STEPS}
    let stage = stage + 1
    let n = 0
  end
  let k = k + 1
end
let j = 0
while j lt 2
  let middle = (low[j] + high[j]) / 2
  let edge = ((low[j] eq start_low[j]) and (start_low[j] gt 0)) + (high[j] eq start_high[j])
  echo "threshold_$&j = $&middle"
  echo "at_edge_$&j = $&edge"
  let j = j + 1
end
.endc
.end
"""


def detector(corner, vctrl, code):
    """PFD reset delay and PWD thresholds (s), the pump at vctrl (V) and its scale code.

    Returns t_reset (mean of the UP and DN pulses without phase error),
    t_quiet and t_wide (pulse widths: t_reset plus the phase error at which
    quiet falls and a wide pulse is flagged, reference leading), and the
    phase-error thresholds and bracket resolution behind them.
    """
    folder = Path(corner["folder"])
    for attempt in range(2):
        brackets = (QUIET_BRACKETS[attempt], WIDE_BRACKETS[attempt])
        log = ngspice.run(detector_deck(corner, vctrl, code, *brackets), folder, "detector")
        values = printed(log, ["width_up", "width_dn", "threshold_0", "threshold_1", "at_edge_0", "at_edge_1",
                               "quiet_without_error", "wide_without_error"])
        if not values["quiet_without_error"] or values["wide_without_error"]:
            raise ngspice.SimulationError("the PWD flags the PFD's pulse without phase error as long")
        if not values["at_edge_0"] and not values["at_edge_1"]:
            break
    else:
        raise ngspice.SimulationError(f"a PWD threshold lies outside {WIDE_BRACKETS[-1][1] * 1e12:.0f} ps")

    widths = values["width_up"], values["width_dn"]
    if not all(0 < width < 2e-9 for width in widths):
        raise ngspice.SimulationError(f"PFD pulses of {widths[0] * 1e12:.0f} and {widths[1] * 1e12:.0f} ps "
                                      f"without phase error")
    t_reset = sum(widths) / 2
    quiet, wide = values["threshold_0"] * 1e-12, values["threshold_1"] * 1e-12
    resolution = [(high - low) / 2 ** (BISECT_STEPS + 1) for low, high in brackets]
    return {"t_reset": t_reset, "width_up": widths[0], "width_dn": widths[1],
            "quiet_error": quiet, "wide_error": wide, "t_quiet": t_reset + quiet, "t_wide": t_reset + wide,
            "resolution": resolution}


def static_offset(currents, code, vctrl, t_reset, period=1 / pll.REFERENCE_HZ):
    """Static phase offset (s, feedback after reference positive) from the DC imbalances.

    In lock the sub pump's source and sink both conduct for the cycle less
    the reset pulse, and the main pump's for the reset pulse, so the net
    charge a cycle is dI_S (T - t_reset) + dI_M t_reset, and the loop moves
    the feedback edge until I_eff times the offset cancels it. Charge that
    the switches inject is not included.
    """
    sub = at_vctrl(currents, "sub_imbalance", code, vctrl)
    main = at_vctrl(currents, "main_imbalance", code, vctrl)
    i_eff = at_vctrl(currents, "main", code, vctrl) - at_vctrl(currents, "sub", code, vctrl)
    if i_eff <= 0:
        raise ValueError(f"the main pump ({i_eff * 1e6:.2f} uA net) does not exceed the sub pump")
    return -(sub * (period - t_reset) + main * t_reset) / i_eff


# ------------------------------------------------------------------------------
#  Filter
# ------------------------------------------------------------------------------
# The series resistance is the real part of 1 / (Y - jwC2) at 2 MHz, with C2
# from the admittance at 1 GHz, where C1 is a short. C1 is the admittance at
# 10 kHz less C2. The preset resistance is the 63 % time of a step between the
# bottom and top levels, over C1 + C2, the slower of the two directions.

PRESET_STEP_S   = 20e-9
PRESET_STOP_S   = 4e-6


def filter_deck(corner):
    vdd = corner["vdd"]
    levels = {"bottom": (0, 0), "middle": (0, 1), "top": (1, 0), "level3": (1, 1)}
    lines = []
    for name, (bit1, bit0) in levels.items():
        lines += [f"alter vl1src dc = {vdd * bit1}", f"alter vl0src dc = {vdd * bit0}", "op",
                  f"let level = v(vb)", f'echo "v_{name} = $&level"']
    preset_ops = "\n".join(lines)
    return f"""* loop filter values
{pll.includes(corner)}

{pll.supplies(vdd)}

* filter for the AC runs, wide from a static source through a kit buffer
vwsrc wsrc 0 0
rwsrc wsrc win {pll.SOURCE_OHM}
xwbuf wide win vdd 0 sg13g2_buf_2
vac va 0 dc {vdd / 2:.4f} ac 1
xlpfa wide 0 0 0 va vdd 0 spora_lpf

* filter for the preset levels, preset on
vl1src l1src 0 0
vl0src l0src 0 0
rl1src l1src l1in {pll.SOURCE_OHM}
rl0src l0src l0in {pll.SOURCE_OHM}
xl1buf l1 l1in vdd 0 sg13g2_buf_2
xl0buf l0 l0in vdd 0 sg13g2_buf_2
xlpfb 0 vdd l1 l0 vb vdd 0 spora_lpf
xloadb vb 0 cparasitic c=50f

* filter for the preset steps: top, then bottom at {PRESET_STEP_S * 1e9:g} ns, then top again
vl1csrc l1csrc 0 pwl(0 {vdd} {PRESET_STEP_S:.3e} {vdd} {PRESET_STEP_S + pll.EDGE_S:.3e} 0
+ {PRESET_STEP_S + PRESET_STOP_S / 2:.4e} 0 {PRESET_STEP_S + PRESET_STOP_S / 2 + pll.EDGE_S:.4e} {vdd})
rl1csrc l1csrc l1cin {pll.SOURCE_OHM}
xl1cbuf l1c l1cin vdd 0 sg13g2_buf_2
xlpfc 0 vdd l1c 0 vc vdd 0 spora_lpf
xloadc vc 0 cparasitic c=50f

* A filter whose bypass leaves a node without a DC path (a broken switch, for
* example) must still be measured, so every node gets 1 TOhm to ground. That
* moves none of the printed values by more than 1 in 10^5.
.option rshunt=1e12

.control
set num_threads=1
op
ac lin 1 1G 1G
let c2_value = imag(-i(vac)) / (2 * pi * 1e9)
set c2n = "$&c2_value"
echo "c2_narrow = $c2n"
ac lin 1 2Meg 2Meg
let series = real(1 / (-i(vac) - j(2 * pi * 2e6 * $c2n)))
echo "r_narrow = $&series"
ac lin 1 10k 10k
let c1_value = imag(-i(vac)) / (2 * pi * 1e4) - $c2n
echo "c1 = $&c1_value"
alter vwsrc dc = {vdd}
ac lin 1 1G 1G
let c2_wide = imag(-i(vac)) / (2 * pi * 1e9)
set c2w = "$&c2_wide"
ac lin 1 2Meg 2Meg
let series = real(1 / (-i(vac) - j(2 * pi * 2e6 * $c2w)))
echo "r_wide = $&series"
{preset_ops}
tran 2n {PRESET_STEP_S + PRESET_STOP_S:.4e} 0 10n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata preset.txt v(vc)
.endc
.end
"""


def step_time(time, value, start, stop, level_from, level_to, share=1 - math.exp(-1)):
    """Time (s) after start at which value has covered share of the way from level_from to level_to."""
    time, value = waves.check_trace(time, value)
    inside = (time >= start) & (time <= stop)
    progress = (value[inside] - level_from) / (level_to - level_from)
    reached = np.flatnonzero(progress >= share)
    if not reached.size:
        raise ngspice.SimulationError(f"the preset step covers {100 * progress.max():.0f} % of its way by "
                                      f"{(stop - start) * 1e6:.2f} us, {100 * share:.0f} % needed")
    index = reached[0]
    if index == 0:
        return float(time[inside][0] - start)
    t = time[inside]
    fraction = (share - progress[index - 1]) / (progress[index] - progress[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]) - start)


def filter_values(corner):
    """R narrow and wide, C1, C2, the preset levels and the preset resistance."""
    folder = Path(corner["folder"])
    log = ngspice.run(filter_deck(corner), folder, "filter")
    values = printed(log, ["c2_narrow", "r_narrow", "c1", "r_wide", "v_bottom", "v_middle", "v_top", "v_level3"])
    for name in ("c2_narrow", "r_narrow", "c1", "r_wide"):
        if values[name] <= 0:
            raise ngspice.SimulationError(f"{name} came out as {values[name]:.4g}")
    if not values["v_bottom"] < values["v_middle"] < values["v_top"]:
        raise ngspice.SimulationError(f"preset levels out of order: {values['v_bottom']:.3f}, "
                                      f"{values['v_middle']:.3f}, {values['v_top']:.3f} V")

    table = waves.read_table(folder / "preset.txt", ["v(vc)"])
    half = PRESET_STEP_S + PRESET_STOP_S / 2
    down = step_time(table["time"], table["v(vc)"], PRESET_STEP_S, half, values["v_top"], values["v_bottom"])
    up = step_time(table["time"], table["v(vc)"], half, PRESET_STEP_S + PRESET_STOP_S,
                   values["v_bottom"], values["v_top"])

    # settled: the last 10 % of each half within 1 % of the step of its level
    span = values["v_top"] - values["v_bottom"]
    for level, (start, stop) in ((values["v_bottom"], (half - PRESET_STOP_S / 20, half)),
                                 (values["v_top"], (PRESET_STEP_S + PRESET_STOP_S * 0.95,
                                                    PRESET_STEP_S + PRESET_STOP_S))):
        tail = table["v(vc)"][(table["time"] >= start) & (table["time"] <= stop)]
        if tail.size == 0 or np.max(np.abs(tail - level)) > 0.01 * span:
            raise ngspice.SimulationError(f"preset does not settle at {level:.3f} V within "
                                          f"{PRESET_STOP_S / 2 * 1e6:.1f} us")
    capacitance = values["c1"] + values["c2_narrow"]
    return {"r_narrow": values["r_narrow"], "r_wide": values["r_wide"], "c1": values["c1"],
            "c2": values["c2_narrow"], "v_bottom": values["v_bottom"], "v_middle": values["v_middle"],
            "v_top": values["v_top"], "v_level3": values["v_level3"],
            "r_preset": max(down, up) / capacitance, "preset_down": down, "preset_up": up}


# ------------------------------------------------------------------------------
#  Parameter file
# ------------------------------------------------------------------------------

TABLE_TAGS      = {-200: "m200", -100: "m100", -50: "m50", 50: "p50", 100: "p100", 200: "p200"}
PARAMETER_NAMES = (["f_ref", "vdd", "v_bottom", "v_middle", "v_top", "r_preset"]
                   + [f"band{band}_c{order}" for band in range(BANDS) for order in range(3)]
                   + [f"g_{mode}{code}" for mode in MODES for code in range(SCALE_CODES)]
                   + ["t_offset", "r_narrow", "r_wide", "c1", "c2", "t_reset", "t_quiet", "t_wide", "t_div",
                      "t_offset_wide"]
                   + [f"x_{mode}_{tag}" for mode in MODES for tag in TABLE_TAGS.values()])


def small_signal_gain(currents, transferred, mode, code, vctrl, transfer_code, transfer_vctrl):
    """Small-signal pump gain (A) of a mode at a scale code and vctrl.

    The transfer run gives it at one code and vctrl. Other points follow the
    DC net current of that mode's legs, since the scale code and vctrl move
    the pump's currents and leave the PFD's and switches' timing as it is.
    """
    leg = "main" if mode == "narrow" else "wide"
    net = [at_vctrl(currents, leg, point[0], point[1]) - at_vctrl(currents, "sub", point[0], point[1])
           for point in ((code, vctrl), (transfer_code, transfer_vctrl))]
    return transferred[mode]["fit"].gain * net[0] / net[1]


def model_parameters(corner, curves, currents, detected, filtered, transferred, t_div, code, vctrl):
    """The model's parameters from the block measurements, keyed as in the parameter file.

    transferred is the pump transfer at scale code and vctrl. The other
    scale codes' gains follow it at the same vctrl.
    """
    vdd = corner["vdd"]
    values = {"f_ref": pll.REFERENCE_HZ, "vdd": vdd, "v_bottom": filtered["v_bottom"],
              "v_middle": filtered["v_middle"], "v_top": filtered["v_top"], "r_preset": filtered["r_preset"]}
    for band in range(BANDS):
        for order, coefficient in enumerate(curves[band]["coeffs"]):
            values[f"band{band}_c{order}"] = coefficient
    for mode in MODES:
        for other in range(SCALE_CODES):
            values[f"g_{mode}{other}"] = small_signal_gain(currents, transferred, mode, other, vctrl, code, vctrl)
        for nominal, tag in TABLE_TAGS.items():
            values[f"x_{mode}_{tag}"] = transferred[mode]["table"][nominal]
    values.update(t_offset=transferred["narrow"]["fit"].lock, t_offset_wide=transferred["wide"]["fit"].lock,
                  r_narrow=filtered["r_narrow"], r_wide=filtered["r_wide"], c1=filtered["c1"], c2=filtered["c2"],
                  t_reset=detected["t_reset"], t_quiet=detected["t_quiet"], t_wide=detected["t_wide"], t_div=t_div)
    return values


def write_parameters(path, values, title):
    """Write a parameter file: one `name value` line each, in PARAMETER_NAMES order."""
    missing = [name for name in PARAMETER_NAMES if name not in values]
    extra = [name for name in values if name not in PARAMETER_NAMES]
    if missing or extra:
        raise ValueError(f"parameters missing: {missing}, unknown: {extra}")
    lines = [f"# {line}" for line in title.splitlines()]
    for name in PARAMETER_NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is not finite")
        lines.append(f"{name:<14} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file back into {name: value}; every name once, nothing else."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ValueError(f"{path}, line {number}: `name value` expected, got {line!r}")
        name, field = fields
        if name not in PARAMETER_NAMES:
            raise ValueError(f"{path}, line {number}: unknown name {name}")
        if name in values:
            raise ValueError(f"{path}, line {number}: {name} given twice")
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{path}, line {number}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}, line {number}: {name} is not finite")
        values[name] = value
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values
