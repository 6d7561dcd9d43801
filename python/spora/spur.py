# ==============================================================================
#  spur.py                  reference spur from output clock edges
# ==============================================================================

import numpy as np

from .edges import check_edges


def ideal_clock(edges):
    """Least-squares fit of edge time against edge index: (start s, period s)."""
    edges = check_edges(edges, 2, "clock edges")
    basis = np.column_stack((np.ones(edges.size), np.arange(edges.size)))
    (start, period), *_ = np.linalg.lstsq(basis, edges, rcond=None)
    return float(start), float(period)


def edge_time_error(edges):
    """Time error (s) of every edge against the fitted ideal clock."""
    edges = check_edges(edges, 2, "clock edges")
    start, period = ideal_clock(edges)
    return edges - (start + period * np.arange(edges.size))


def mean_time_error(runs):
    """Edge-by-edge mean of the per-edge time errors (s) of two or more runs.

    Runs started with opposite phase errors carry static offsets of opposite
    sign, which cancel in the mean.
    """
    arrays = [np.asarray(run, dtype=float) for run in runs]
    if len(arrays) < 2:
        raise ValueError(f"{len(arrays)} runs given, two or more needed")
    for array in arrays:
        if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
            raise ValueError("every run must be a 1-D array of finite time errors")
    counts = [array.size for array in arrays]
    if len(set(counts)) > 1:
        raise ValueError(f"runs differ in edge count ({', '.join(map(str, counts))})")
    return np.mean(arrays, axis=0)


def reference_spur(edges, reference_frequency, error=None):
    """Reference spur (dBc) of a clock from its edge times.

    The edges (one per output period) must span a whole number of reference
    periods. Their time error, or the error given (for example the mean of
    two runs), is fitted with an offset, a ramp and a sinusoid at the
    reference frequency, all sampled at the edge times. Each sideband of the
    phase modulation is beta/2 with beta = 2 pi f_out A.
    """
    edges = check_edges(edges, 5, "clock edges")
    if not reference_frequency > 0 or not np.isfinite(reference_frequency):
        raise ValueError(f"reference frequency must be positive, not {reference_frequency!r}")
    period = ideal_clock(edges)[1]
    error = edge_time_error(edges) if error is None else np.asarray(error, dtype=float)
    if error.shape != edges.shape or not np.all(np.isfinite(error)):
        raise ValueError(f"time error must hold {edges.size} finite values, one for each edge")

    # whole reference periods
    span = edges.size * period * reference_frequency
    if round(span) < 1 or abs(span - round(span)) > 0.01:
        raise ValueError(f"{edges.size} edges span {span:.4f} reference periods, "
                         "not a whole number")

    # The ramp is fitted together with the sinusoid because a sinusoid over a
    # few periods leaks into a separate ramp fit (up to 1.5 dB low over two
    # reference periods).
    phase = 2 * np.pi * reference_frequency * edges
    basis = np.column_stack((np.ones(edges.size), np.arange(edges.size), np.cos(phase), np.sin(phase)))
    solution, _, rank, _ = np.linalg.lstsq(basis, error, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError(f"{edges.size} edges cannot separate a sinusoid at the reference frequency")
    amplitude = float(np.hypot(solution[2], solution[3]))
    if amplitude == 0:
        raise ValueError("time error has no component at the reference frequency")
    return float(20 * np.log10(np.pi * amplitude / period))
