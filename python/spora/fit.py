# ==============================================================================
#  fit.py                   quadratic tuning curve of the oscillator
# ==============================================================================

import math

import numpy as np


def check_coefficients(coeffs):
    """Return (c0 Hz, c1 Hz/V, c2 Hz/V^2) as floats, checked."""
    values = np.asarray(coeffs, dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)):
        raise ValueError(f"coefficients must be three finite numbers, got {coeffs!r}")
    return tuple(float(value) for value in values)


def quadratic(points):
    """Least-squares f = c0 + c1 v + c2 v^2 through (vctrl V, frequency Hz) pairs.

    Returns (c0 Hz, c1 Hz/V, c2 Hz/V^2).
    """
    array = np.asarray(points, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2:
        raise ValueError(f"points must be (vctrl, frequency) pairs, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError("points hold a value that is not finite")
    vctrl, frequency = array.T
    if np.unique(vctrl).size < 3:
        raise ValueError(f"{np.unique(vctrl).size} distinct vctrl values given, three or more needed")

    basis = np.column_stack((np.ones(vctrl.size), vctrl, vctrl ** 2))
    solution, *_ = np.linalg.lstsq(basis, frequency, rcond=None)
    return check_coefficients(solution)


def evaluate(coeffs, vctrl):
    """Frequency (Hz) of the curve at vctrl (V)."""
    c0, c1, c2 = check_coefficients(coeffs)
    vctrl = np.asarray(vctrl, dtype=float)
    if not np.all(np.isfinite(vctrl)):
        raise ValueError("vctrl is not finite")
    value = c0 + c1 * vctrl + c2 * vctrl ** 2
    return float(value) if value.ndim == 0 else value


def residual(coeffs, points):
    """Largest distance (Hz) of a (vctrl V, frequency Hz) point from the curve."""
    array = np.asarray(points, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2 or array.shape[0] < 1:
        raise ValueError(f"points must be (vctrl, frequency) pairs, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError("points hold a value that is not finite")
    return float(np.max(np.abs(array[:, 1] - evaluate(coeffs, array[:, 0]))))


def solve(coeffs, frequency, low, high):
    """The vctrl (V) between low and high at which the curve gives frequency (Hz)."""
    c0, c1, c2 = check_coefficients(coeffs)
    if not np.isfinite(frequency):
        raise ValueError(f"frequency {frequency!r} is not finite")
    if not low < high:
        raise ValueError(f"window {low!r} to {high!r} V is empty")

    # roots of c2 v^2 + c1 v + (c0 - f)
    constant = c0 - frequency
    if c2 == 0:
        roots = [] if c1 == 0 else [-constant / c1]
    else:
        discriminant = c1 * c1 - 4 * c2 * constant
        if discriminant < 0:
            roots = []
        else:
            # Stable form, because the plain formula loses the small root to
            # cancellation when the curve is nearly linear.
            q = -0.5 * (c1 + math.copysign(math.sqrt(discriminant), c1))
            roots = [0.0] if q == 0 else sorted({q / c2, constant / q})

    inside = [root for root in roots if low <= root <= high]
    if not inside:
        raise ValueError(f"{frequency / 1e6:.3f} MHz is not reached between {low:g} and {high:g} V")
    if len(inside) > 1:
        raise ValueError(f"{frequency / 1e6:.3f} MHz is reached twice between {low:g} and {high:g} V "
                         f"({inside[0]:.4f} and {inside[1]:.4f} V)")
    return inside[0]


def gain(coeffs, vctrl):
    """Slope df/dvctrl (Hz/V) of the curve at vctrl (V)."""
    _, c1, c2 = check_coefficients(coeffs)
    vctrl = np.asarray(vctrl, dtype=float)
    if not np.all(np.isfinite(vctrl)):
        raise ValueError("vctrl is not finite")
    slope = c1 + 2 * c2 * vctrl
    return float(slope) if slope.ndim == 0 else slope
