# ==============================================================================
#  pump.py                  pump offset, sub-pump ratio and mode kick
# ==============================================================================

import numpy as np

from . import edges, waves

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


# ------------------------------------------------------------------------------
#  Sub-pump ratio from the rail runs
# ------------------------------------------------------------------------------
# At a working vctrl every switch state steers one main and one sub leg into
# vctrl, so the pump's current there only shows differences. With vctrl held
# at a rail the legs of the other polarity have no headroom and carry nothing:
# at 0 V the idle state gives the sub source and up = dn = 1 the main source,
# at vdd the same states give minus the sub and main sinks.

SUB_DESIGN_RATIO = 2 / 27
RAIL_NAMES = ("source_sub", "source_main", "sink_sub", "sink_main")


def read_values(path, names):
    """Values from a file of 'name = value' lines, exactly one for each name."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            raise ValueError(f"{path}, line {number}: {line.strip()!r} is not 'name = value' "
                             f"for one of {', '.join(names)}")
        if name in values:
            raise ValueError(f"{path}, line {number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise ValueError(f"{path}, line {number}: {error}") from error
        if not np.isfinite(values[name]):
            raise ValueError(f"{path}, line {number}: {name} is not finite")

    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def sub_ratios(source_sub, source_main, sink_sub, sink_main, design=SUB_DESIGN_RATIO):
    """I_S / I_M over the design ratio for the source and the sink side.

    The arguments are the currents into vctrl from the rail runs, so the sink
    currents are negative. A dead sub side reads near 0 and a sub side of the
    wrong polarity below 0, and both are returned as measured. A main side
    that does not conduct leaves no ratio to form and fails.
    """
    currents = np.array([source_sub, source_main, sink_sub, sink_main], dtype=float)
    if not np.all(np.isfinite(currents)):
        raise ValueError(f"finite currents needed, got {currents!r}")
    if source_main <= 0:
        raise ValueError(f"the main source gave {source_main * 1e6:.3f} uA into vctrl at 0 V, "
                         "so no ratio can be formed")
    if sink_main >= 0:
        raise ValueError(f"the main sink gave {sink_main * 1e6:.3f} uA into vctrl at vdd, "
                         "so no ratio can be formed")
    return source_sub / source_main / design, sink_sub / sink_main / design


def worst_ratio(ratios):
    """The ratio farthest from 1, with its value."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise ValueError(f"finite ratios needed, got {ratios!r}")
    return float(ratios[np.argmax(np.abs(ratios - 1))])


# ------------------------------------------------------------------------------
#  Mode switch kick
# ------------------------------------------------------------------------------
# The charge that reaches the filter is read from its two capacitors, so that
# the filter's own wide switch counts as well as the pump.

KICK_WINDOW = 200e-9
KICK_NAMES = ("c1", "c2")


def switch_time(time, wide, vdd):
    """The one falling crossing of vdd / 2 (s) of the wide control."""
    times = edges.crossings(time, wide, vdd / 2, "fall")
    if times.size != 1:
        raise ValueError(f"wide falls {times.size} times, once expected")
    return float(times[0])


def change(time, value, start, stop):
    """value at stop less value at start, inside the data."""
    time, value = waves.check_trace(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.9g} to {stop:.9g} s lies outside the data "
                         f"({time[0]:.9g} to {time[-1]:.9g} s)")
    return float(np.interp(stop, time, value) - np.interp(start, time, value))


def mode_kick(switched, narrow, c1, c2, start, window=KICK_WINDOW, period=PERIOD, periods=2):
    """Filter charge (C), settled vctrl step (V) and pump charge (C) of the switch at start (s).

    switched and narrow map time, vctrl, vc1 (the node of C1) and current
    (the pump's current into the filter) to arrays of one run each. The
    narrow run stands for the same window without the switch: its charge over
    periods whole reference periods from start is scaled to the window.
    """
    if not (np.isfinite(c1) and np.isfinite(c2) and c1 > 0 and c2 > 0):
        raise ValueError(f"filter capacitances {c1!r} and {c2!r} F are not both positive")
    figures = []
    for run, span, scale in ((switched, window, 1.0), (narrow, periods * period, window / (periods * period))):
        stop = start + span
        stored = (c1 * change(run["time"], run["vc1"], start, stop)
                  + c2 * change(run["time"], run["vctrl"], start, stop))
        pumped = waves.integral(run["time"], run["current"], start, stop)
        figures.append(scale * np.array([stored, pumped]))
    charge, pumped = figures[0] - figures[1]
    return float(charge), float(charge / (c1 + c2)), float(pumped)
