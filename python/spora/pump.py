# ==============================================================================
#  pump.py                  pump static offset from held-vctrl records
# ==============================================================================

import numpy as np

from . import waves

# ------------------------------------------------------------------------------
#  Record layout of the pump bench
# ------------------------------------------------------------------------------

PERIOD = 20e-9
FIRST_EDGE = 2e-9
ERROR = 200e-12
HOLD_CAPACITANCE = 2e-12
HOLD_RESISTANCE = 10e3
CYCLES = 5
GUARD = 1e-9

# Two in-phase cycles are settled when their offsets differ by less than the
# larger of these, so a large offset is not failed for a move that cannot
# change its verdict.
SETTLED = 2e-12
SETTLED_SHARE = 0.03


def cycle_window(index, period=PERIOD, first_edge=FIRST_EDGE):
    """Start and stop (s) of cycle index, from 1 ns before its reference edge to 1 ns before the next."""
    start = first_edge + index * period - GUARD
    return start, start + period


def cycle_charges(time, vctrl, current, cycles=CYCLES, period=PERIOD, first_edge=FIRST_EDGE,
                  capacitance=HOLD_CAPACITANCE):
    """Net pump charge (C) into vctrl in each cycle of one held-vctrl record.

    The hold is a capacitor on vctrl and a resistor to a fixed source, so the
    pump's charge is the capacitor's change plus what the source took back.
    current is the source's branch current, positive into its plus node.
    """
    time, vctrl, current = waves.check_trace(time, vctrl, current, names=["time", "vctrl", "hold current"])
    charges = []
    for index in range(cycles):
        start, stop = cycle_window(index, period, first_edge)
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"the record ends at {time[-1] * 1e9:.3f} ns, before cycle {index} "
                             f"closes at {stop * 1e9:.3f} ns")
        change = np.interp(stop, time, vctrl) - np.interp(start, time, vctrl)
        returned = waves.integral(time, current, start, stop)
        charges.append(capacitance * change + returned)
    return np.array(charges)


def offset(charges, error=ERROR, settled=SETTLED, share=SETTLED_SHARE):
    """Static phase offset (s) and net pump current (A) from the cycle charges of one point.

    The first cycles leave the operating point and are not used, the two
    before the last run in phase, and the last has the feedback edge error
    seconds late. The offset is the phase error at which the net
    charge is zero, positive for a feedback edge after the reference edge.
    A point whose in-phase cycles differ by settled or share of the offset,
    whichever is larger, has not settled.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (CYCLES,) or not np.all(np.isfinite(charges)):
        raise ValueError(f"{CYCLES} finite cycle charges needed, got {charges!r}")
    current = (charges[-1] - charges[-2]) / error
    if current <= 0:
        raise ValueError(f"a late feedback edge gave {current * 1e6:.3f} uA of net pump current, "
                         "so the pump does not correct the error")
    first, last = -charges[-3] / current, -charges[-2] / current
    allowed = max(settled, share * abs(last))
    if abs(last - first) >= allowed:
        raise ValueError(f"offset moved {(last - first) * 1e12:.2f} ps between the in-phase cycles, "
                         f"{allowed * 1e12:.2f} ps allowed: not settled")
    return last, current


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"finite values needed, got {values!r}")
    return float(values[np.argmax(np.abs(values))])


def dump_error(time, vctrl, dump, cycles=CYCLES, period=PERIOD, first_edge=FIRST_EDGE):
    """Largest difference (V) of dump from vctrl just before every reference edge after the first."""
    time, vctrl, dump = waves.check_trace(time, vctrl, dump, names=["time", "vctrl", "dump"])
    worst = 0.0
    for index in range(1, cycles):
        instant = cycle_window(index, period, first_edge)[0] + GUARD / 2
        if instant > time[-1]:
            raise ValueError(f"the record ends at {time[-1] * 1e9:.3f} ns, before {instant * 1e9:.3f} ns")
        difference = np.interp(instant, time, dump) - np.interp(instant, time, vctrl)
        worst = max(worst, abs(difference))
    return worst
