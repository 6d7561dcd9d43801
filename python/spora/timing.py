# ==============================================================================
#  timing.py                reference-to-feedback time error and settling
# ==============================================================================

import numpy as np

from .edges import check_edges


def time_error(ref_edges, fb_edges):
    """Feedback edge time minus reference edge time (s), per reference edge.

    Each reference edge is paired with the nearest feedback edge, which must
    lie within half the median reference period.
    """
    ref = check_edges(ref_edges, 2, "reference edges")
    fb = check_edges(fb_edges, 1, "feedback edges")
    half = np.median(np.diff(ref)) / 2

    # nearest feedback edge
    after = np.searchsorted(fb, ref, side="left")
    late = np.where(after < fb.size, fb[np.minimum(after, fb.size - 1)] - ref, np.inf)
    early = np.where(after > 0, ref - fb[np.maximum(after - 1, 0)], np.inf)
    errors = np.where(late < early, late, -early)

    tied = np.flatnonzero((late == early) & np.isfinite(late))
    if tied.size:
        index = tied[0]
        raise ValueError(f"reference edge {index} ({ref[index]:.9g} s) has two feedback edges "
                         f"equally near, {late[index]:.3g} s before and after")
    unpaired = np.flatnonzero(np.abs(errors) >= half)
    if unpaired.size:
        index = unpaired[0]
        raise ValueError(f"reference edge {index} ({ref[index]:.9g} s) has no feedback edge "
                         f"within half a reference period ({half:.3g} s)")
    return errors


def settled(values, tolerance, count):
    """Whether the last count values all lie within tolerance of their mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("values must be a 1-D array of finite numbers")
    if int(count) != count or count < 2:
        raise ValueError(f"count must be a whole number of two or more, not {count!r}")
    if values.size < count:
        raise ValueError(f"{values.size} values given, {count} needed")
    if not tolerance >= 0 or not np.isfinite(tolerance):
        raise ValueError(f"tolerance must be a finite number of zero or more, not {tolerance!r}")

    tail = values[-int(count):]
    return bool(np.all(np.abs(tail - tail.mean()) <= tolerance))


def converges(values, factor):
    """Whether values fall to 1/factor of their first magnitude without a change of sign, and stay
    within that band after.

    Used on the difference of two runs started with opposite errors. A loop that corrects with
    the right sign shrinks it on its own side of zero first. Its type-2 response may then cross
    zero by a little, but a wrong sign lets the difference grow, and too much gain carries it
    through zero, or back out of the band.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("values must be a 1-D array of two or more finite numbers")
    if not np.isfinite(factor) or factor <= 1:
        raise ValueError(f"factor must be a number above 1, not {factor!r}")
    if values[0] == 0:
        raise ValueError("the first value is zero, so no fall can be judged")

    band = abs(values[0]) / factor
    inside = np.flatnonzero(np.abs(values) <= band)
    if inside.size == 0:
        return False
    fall = inside[0]
    same_side = bool(np.all(np.sign(values[:fall + 1]) == np.sign(values[0])))
    return same_side and bool(np.all(np.abs(values[fall:]) <= band))


def step_difference(measured, modelled, step):
    """Largest difference of two step responses, cycle by cycle, as a share of the step.

    Both hold the time error (s) of the same reference cycles from the first one after
    the step on. The modelled response may run longer; the measured one sets the cycles.
    """
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    for name, values in (("measured", measured), ("modelled", modelled)):
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError(f"the {name} response must be a 1-D array of two or more finite errors")
    if modelled.size < measured.size:
        raise ValueError(f"the modelled response has {modelled.size} cycles, {measured.size} needed")
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step must be a nonzero number, not {step!r}")
    return float(np.max(np.abs(measured - modelled[:measured.size])) / abs(step))
