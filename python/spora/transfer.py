# ==============================================================================
#  transfer.py               pump charge against phase error
# ==============================================================================

import math
from collections import namedtuple

import numpy as np

from .waves import check_trace

# ------------------------------------------------------------------------------
#  Error plan
# ------------------------------------------------------------------------------

# Phase errors (ps, feedback after reference positive) in the order they are
# run. The sweep is monotonic, so no step between points exceeds 100 ps and
# the small-signal points follow the smallest steps.
PLAN_PS         = (-200, -100, -50, -20, 0, 20, 50, 100, 200)
SMALL_PS        = (-20, 0, 20)
CYCLES          = 10
LEAD_CYCLES     = 3
SETTLE_CYCLES   = 5

# A point is settled when the line through its last SETTLE_CYCLES charges
# moves less than SETTLE_ERROR_S of error at the small-signal gain, or
# SETTLE_SHARE of the point's own error if that is more, over those cycles,
# and no charge lies further than that from their mean.
SETTLE_ERROR_S  = 1e-12
SETTLE_SHARE    = 0.01

Point = namedtuple("Point", "nominal error charge errors charges")
SmallSignal = namedtuple("SmallSignal", "gain intercept lock residual low high")


def plan():
    """Nominal error (s) of each reference cycle, lead cycles first; the points' own cycles follow."""
    errors = [PLAN_PS[0] * 1e-12] * LEAD_CYCLES
    for nominal in PLAN_PS:
        errors += [nominal * 1e-12] * CYCLES
    return errors


# ------------------------------------------------------------------------------
#  Charge per cycle
# ------------------------------------------------------------------------------

def cycle_charges(time, current, edges, period):
    """Charge (C) of a current (A) over each reference cycle, from a quarter period before its edge
    to three quarters after. The windows tile the record, so the charges add up to the total."""
    time, current = check_trace(time, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a 1-D array of finite times")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period!r}")
    starts = edges - period / 4
    stops = starts + period
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise ValueError(f"cycles from {starts[0]:.9g} to {stops[-1]:.9g} s lie outside the record "
                         f"({time[0]:.9g} to {time[-1]:.9g} s)")

    # running trapezoid integral, read at the window bounds
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    bounds = np.concatenate((starts, stops[-1:]))
    index = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, time.size - 2)
    value = np.interp(bounds, time, current)
    partial = (bounds - time[index]) * (current[index] + value) / 2
    return np.diff(running[index] + partial)


def points(nominals, errors, charges):
    """Points of the plan from per-cycle nominal errors (s), measured errors (s) and charges (C).

    Lead cycles (before the first point's own CYCLES) are dropped. Each point
    holds the mean error and charge of its last SETTLE_CYCLES cycles.
    """
    nominals, errors, charges = (np.asarray(values, dtype=float) for values in (nominals, errors, charges))
    expected = LEAD_CYCLES + CYCLES * len(PLAN_PS)
    for name, values in (("nominal errors", nominals), ("errors", errors), ("charges", charges)):
        if values.shape != (expected,):
            raise ValueError(f"{name}: {values.size} cycles, {expected} expected")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} hold a value that is not finite")
    if not np.allclose(nominals, plan(), rtol=0, atol=1e-15):
        raise ValueError("the cycles' nominal errors are not the plan's")

    result = []
    for index, nominal in enumerate(PLAN_PS):
        first = LEAD_CYCLES + index * CYCLES
        own = slice(first, first + CYCLES)
        tail = slice(first + CYCLES - SETTLE_CYCLES, first + CYCLES)
        result.append(Point(nominal * 1e-12, float(errors[tail].mean()), float(charges[tail].mean()),
                            errors[own].copy(), charges[own].copy()))
    return result


def settling(point, gain):
    """(drift, scatter, limit) of a point's last SETTLE_CYCLES charges, all in seconds of error at gain."""
    if not gain > 0:
        raise ValueError(f"gain must be positive, not {gain!r}")
    tail = np.asarray(point.charges[-SETTLE_CYCLES:], dtype=float) / gain
    slope = np.polyfit(np.arange(tail.size), tail, 1)[0]
    drift = abs(slope) * (tail.size - 1)
    scatter = float(np.max(np.abs(tail - tail.mean())))
    limit = max(SETTLE_ERROR_S, SETTLE_SHARE * abs(point.nominal))
    return float(drift), scatter, limit


def unsettled(record, gain):
    """Nominal errors (ps) of the points whose charge per cycle has not settled."""
    late = []
    for point in record:
        drift, scatter, limit = settling(point, gain)
        if drift > limit or scatter > limit:
            late.append(round(point.nominal * 1e12))
    return late


# ------------------------------------------------------------------------------
#  Fit
# ------------------------------------------------------------------------------

def by_nominal(record, nominals_ps):
    """The record's points at the nominal errors asked for, each exactly once, checked."""
    found = {}
    for point in record:
        if not isinstance(point, Point):
            raise ValueError(f"record holds {point!r}, not a Point")
        for value in (point.nominal, point.error, point.charge):
            if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise ValueError(f"point at {point.nominal!r} s holds {value!r}")
        key = round(point.nominal * 1e12)
        if key in found:
            raise ValueError(f"two points at {key} ps")
        found[key] = point
    missing = [nominal for nominal in nominals_ps if nominal not in found]
    if missing:
        raise ValueError(f"no point at {', '.join(f'{nominal} ps' for nominal in missing)}")
    return [found[nominal] for nominal in nominals_ps]


def small_signal(record):
    """Least-squares line through the points at 0 and +-20 ps.

    Returns gain (A, charge a cycle for each second of error), intercept (C at
    zero error), lock (s, where the line crosses zero; nan without gain),
    residual (largest miss of the three points as a share of the charge of
    20 ps at the gain; inf without gain) and the span of errors it covers.
    """
    chosen = by_nominal(record, SMALL_PS)
    errors = np.array([point.error for point in chosen])
    charges = np.array([point.charge for point in chosen])
    if np.ptp(errors) <= 0:
        raise ValueError("the small-signal points share one error")
    gain, intercept = np.polyfit(errors, charges, 1)
    if gain > 0:
        miss = np.max(np.abs(charges - (gain * errors + intercept)))
        lock, residual = -intercept / gain, miss / (gain * 20e-12)
    else:
        lock, residual = math.nan, math.inf
    return SmallSignal(float(gain), float(intercept), float(lock), float(residual),
                       float(errors.min()), float(errors.max()))


def check(fit):
    """Raise ValueError unless the line has gain and holds its lock point.

    The lock point may lie up to one point spacing beyond the outer points,
    because the paths into the PFD move every point by the same skew of
    about 10 ps. The residual is left to the bench to judge, since a line
    that bends still serves the model's runs.
    """
    if not fit.gain > 0:
        raise ValueError(f"no small-signal gain ({fit.gain * 1e6:.3f} uA): the pump gives no charge "
                         f"that grows with the error within 20 ps")
    spacing = (fit.high - fit.low) / 2
    if not fit.low - spacing <= fit.lock <= fit.high + spacing:
        raise ValueError(f"the lock point {fit.lock * 1e12:.1f} ps lies more than {spacing * 1e12:.0f} ps outside "
                         f"the small-signal points ({fit.low * 1e12:.1f} to {fit.high * 1e12:.1f} ps)")


def excess(record, fit):
    """Charge beyond the small-signal line at the larger errors: [(nominal s, error s, charge C,
    excess C, excess as s of error at the gain)], in order of error."""
    if not fit.gain > 0:
        raise ValueError("the table needs a small-signal gain")
    larger = [nominal for nominal in PLAN_PS if nominal not in SMALL_PS]
    rows = []
    for point in by_nominal(record, larger):
        beyond = point.charge - (fit.gain * point.error + fit.intercept)
        rows.append((point.nominal, point.error, point.charge, beyond, beyond / fit.gain))
    return sorted(rows, key=lambda row: row[1])


def table(record, fit, nominals_ps=None):
    """Excess (s of error) at the nominal errors of the larger points, for the model.

    The excess is zero at the small-signal points, where the model follows
    the line, and is interpolated between the measured errors, which lie a
    few ps off nominal by the path skew. Beyond the outer points it is held.
    """
    rows = excess(record, fit)
    nominals_ps = nominals_ps or [nominal for nominal in PLAN_PS if nominal not in SMALL_PS]
    inner = by_nominal(record, (SMALL_PS[0], SMALL_PS[-1]))
    errors = [row[1] for row in rows] + [point.error for point in inner]
    values = [row[4] for row in rows] + [0.0, 0.0]
    order = np.argsort(errors)
    errors, values = np.asarray(errors)[order], np.asarray(values)[order]
    return {nominal: float(np.interp(nominal * 1e-12, errors, values)) for nominal in nominals_ps}


def all_points_gain(record):
    """Slope (A) of a least-squares line through every point of the record.

    Printed beside the small-signal gain only to show what large errors
    would do to a single fitted gain.
    """
    chosen = by_nominal(record, PLAN_PS)
    return float(np.polyfit([point.error for point in chosen], [point.charge for point in chosen], 1)[0])


# ------------------------------------------------------------------------------
#  DC point
# ------------------------------------------------------------------------------

DC_LIMIT        = 0.03

RAIL_NAMES      = ("main_source", "main_sink", "sub_source", "sub_sink")


def dc_errors(rails, up, down):
    """Errors of the net currents at the lock point against the pumps' absolute currents.

    rails holds the absolute currents (A, positive) of each pump side, read
    with vctrl at the rail that leaves the opposite side without current. up
    and down are the currents into vctrl (A) with only up or only dn high.
    Returns {"up": share, "down": share}, each the net current over I_M - I_S
    of its side, less one.
    """
    missing = [name for name in RAIL_NAMES if name not in rails]
    if missing:
        raise ValueError(f"no rail current for {', '.join(missing)}")
    for name, value in list(rails.items()) + [("up", up), ("down", down)]:
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise ValueError(f"{name} current is {value!r}")
    for name in RAIL_NAMES:
        if not rails[name] > 0:
            raise ValueError(f"{name} reads {rails[name] * 1e6:.3f} uA, a positive current expected")
    source = rails["main_source"] - rails["sub_sink"]
    sink = rails["main_sink"] - rails["sub_source"]
    if not source > 0 or not sink > 0:
        raise ValueError(f"the sub pump ({rails['sub_source'] * 1e6:.3f}, {rails['sub_sink'] * 1e6:.3f} uA) "
                         f"does not stay below the main pump ({rails['main_source'] * 1e6:.3f}, "
                         f"{rails['main_sink'] * 1e6:.3f} uA)")
    return {"up": up / source - 1, "down": -down / sink - 1}


def worst(errors):
    """(key, value) of the largest magnitude among {key: error}."""
    if not errors:
        raise ValueError("no errors given")
    return max(errors.items(), key=lambda item: abs(item[1]))
