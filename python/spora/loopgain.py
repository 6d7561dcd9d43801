# ==============================================================================
#  loopgain.py               continuous-time loop gain and phase margin
# ==============================================================================

import math

import numpy as np

# design values of the loop gain I_eff R K_VCO / N at N = 10 (A Ohm Hz/V)
NOMINAL_NARROW  = 20e-6 * 10e3 * 330e6 / 10
NOMINAL_WIDE    = 320e-6 * 2.5e3 * 330e6 / 10


def check_loop(i_eff, r, c1, c2, kvco, ratio, delay):
    values = {"i_eff": i_eff, "r": r, "c1": c1, "c2": c2, "kvco": kvco, "ratio": ratio, "delay": delay}
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    for name in ("i_eff", "r", "c1", "kvco", "ratio"):
        if values[name] <= 0:
            raise ValueError(f"{name} must be positive, not {values[name]!r}")
    if c2 < 0 or delay < 0:
        raise ValueError(f"c2 and delay must not be negative ({c2!r}, {delay!r})")


def impedance(frequency, r, c1, c2):
    """Filter impedance (Ohm): C2 beside R in series with C1, at frequency (Hz)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = r + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def open_loop(frequency, i_eff, r, c1, c2, kvco, ratio, delay):
    """Open-loop gain I_eff Z K_VCO / (N s) exp(-s delay) at frequency (Hz).

    i_eff is the pump's net current (A), kvco in Hz/V, delay in s (half a
    reference period for the sampling of the PFD).
    """
    check_loop(i_eff, r, c1, c2, kvco, ratio, delay)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return i_eff * impedance(frequency, r, c1, c2) * kvco / (ratio * s) * np.exp(-s * delay)


def crossover(i_eff, r, c1, c2, kvco, ratio, delay, low=1e2, high=1e10):
    """Frequency (Hz) at which the open-loop gain falls through one."""
    check_loop(i_eff, r, c1, c2, kvco, ratio, delay)

    def excess(frequency):
        return abs(open_loop(frequency, i_eff, r, c1, c2, kvco, ratio, 0.0)) - 1

    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError(f"the loop gain does not cross one between {low:g} and {high:g} Hz")

    # the magnitude falls monotonically, so bisect on a log scale
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    return math.sqrt(low * high)


def margin(i_eff, r, c1, c2, kvco, ratio, delay):
    """(crossover Hz, phase margin in degrees) of the loop."""
    frequency = crossover(i_eff, r, c1, c2, kvco, ratio, delay)
    gain = open_loop(frequency, i_eff, r, c1, c2, kvco, ratio, 0.0)

    # unwrapped phase: the filter's own angle lies between -90 and 0 degrees
    phase = math.degrees(np.angle(gain)) - 360 * frequency * delay
    if phase > 0:
        phase -= 360
    return frequency, 180 + phase


def closed_loop(frequency, i_eff, r, c1, c2, kvco, ratio, delay):
    """G / (1 + G) and 1 / (1 + G) at frequency (Hz)."""
    gain = open_loop(frequency, i_eff, r, c1, c2, kvco, ratio, delay)
    return gain / (1 + gain), 1 / (1 + gain)


def gain_ratio(i_eff, r, kvco, ratio, nominal):
    """Loop gain I_eff R K_VCO / N over its nominal value."""
    check_loop(i_eff, r, 1.0, 0.0, kvco, ratio, 0.0)
    if not nominal > 0:
        raise ValueError(f"nominal must be positive, not {nominal!r}")
    return i_eff * r * kvco / ratio / nominal


def worst(cases):
    """The (key, (crossover, margin)) with the least margin among {key: (crossover, margin)}."""
    if not cases:
        raise ValueError("no cases given")
    return min(cases.items(), key=lambda item: item[1][1])
