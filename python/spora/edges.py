# ==============================================================================
#  edges.py                 threshold crossings, counts and periods
# ==============================================================================

import numpy as np

from .waves import check_trace


def check_edges(edges, minimum, name="edges"):
    """Return edge times (s) as a float array, increasing and long enough."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array of times, got shape {edges.shape}")
    if edges.size < minimum:
        raise ValueError(f"{edges.size} {name} given, {minimum} or more needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} hold a time that is not finite")
    if np.any(np.diff(edges) <= 0):
        index = int(np.argmax(np.diff(edges) <= 0)) + 1
        raise ValueError(f"{name} do not increase at edge {index} ({edges[index]:.9g} s)")
    return edges


def crossings(time, value, level, direction, minimum=1):
    """Times (s) at which value crosses level, rising or falling.

    A sample at exactly the level counts as above it. Each crossing is
    placed by linear interpolation between the two samples around it.
    """
    time, value = check_trace(time, value)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if not np.isfinite(level):
        raise ValueError(f"level {level!r} is not finite")

    above = value >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before, after = value[index], value[index + 1]
    fraction = (level - before) / (after - before)
    times = time[index] + fraction * (time[index + 1] - time[index])
    if times.size < minimum:
        raise ValueError(f"{times.size} {direction} crossings of {level:g} found, "
                         f"{minimum} or more needed")
    return times


def counts_between(clock_edges, frame_edges):
    """Number of clock edges in each interval [frame_k, frame_k+1)."""
    clock = check_edges(clock_edges, 0, "clock edges")
    frame = check_edges(frame_edges, 2, "frame edges")
    return np.diff(np.searchsorted(clock, frame, side="left"))


def periods(edges):
    """Intervals (s) between successive edges."""
    return np.diff(check_edges(edges, 2))
