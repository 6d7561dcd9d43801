# ==============================================================================
#  lock.py                  lock judgement of a per-cycle loop record
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from .edges import check_edges
from .timing import time_error
from .waves import check_trace, integral

HOLD_CYCLES      = 50
SLOPE_MAX_S      = 0.05e-12
RESIDUAL_MAX_S   = 3e-12
VCTRL_STILL_V    = 0.5e-3
OFFSET_MAX_S     = 100e-12
WINDOW_MARGIN_V  = 0.35
COLUMNS          = ("time_s", "error_s", "vctrl_v", "wide", "lock")


# ------------------------------------------------------------------------------
#  Per-cycle record
# ------------------------------------------------------------------------------

@dataclass
class Record:
    """One row per reference cycle, and the stop time asked of the run and the time it reached."""
    time: np.ndarray
    error: np.ndarray
    vctrl: np.ndarray
    wide: np.ndarray
    lock: np.ndarray
    stop: float
    end: float

    def __post_init__(self):
        self.time = check_edges(self.time, 1, "cycle times")
        columns = []
        for name, column in zip(COLUMNS[1:], (self.error, self.vctrl, self.wide, self.lock)):
            column = np.asarray(column, dtype=float)
            if column.shape != self.time.shape:
                raise ValueError(f"{name} has shape {column.shape}, time has {self.time.shape}")
            if not np.all(np.isfinite(column)):
                raise ValueError(f"{name} is not finite in cycle {int(np.argmin(np.isfinite(column)))}")
            columns.append(column)
        self.error, self.vctrl, self.wide, self.lock = columns
        for name, column in (("wide", self.wide), ("lock", self.lock)):
            if not np.all((column == 0) | (column == 1)):
                raise ValueError(f"{name} must hold 0 or 1 in every cycle")
        for name, value in (("stop", self.stop), ("end", self.end)):
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} time must be a positive number, not {value!r}")
        self.stop, self.end = float(self.stop), float(self.end)
        if self.end < self.time[-1]:
            raise ValueError(f"the run ends at {self.end:.9g} s, before its last cycle at {self.time[-1]:.9g} s")


def cycle_record(time, vctrl, wide, lock, ref_edges, fb_edges, vdd, stop):
    """Record of a transistor run from its traces and its PFD input edges.

    Each row is one reference edge that has a whole cycle after it in the data. The
    error is the nearest feedback edge minus the reference edge, vctrl is its mean over
    the cycle that follows, and wide and lock are read at the edge.
    """
    time, vctrl, wide, lock = check_trace(time, vctrl, wide, lock, names=["time", "vctrl", "wide", "lock"])
    ref = check_edges(ref_edges, 3, "reference edges")
    ref = ref[(ref >= time[0]) & (ref <= time[-1])]
    if ref.size < 3:
        raise ValueError(f"{ref.size} reference edges lie inside the data, three or more needed")

    starts, stops = ref[:-1], ref[1:]
    errors = time_error(starts, fb_edges)
    means = np.array([integral(time, vctrl, start, stop) / (stop - start) for start, stop in zip(starts, stops)])
    levels = [(np.interp(starts, time, trace) > vdd / 2).astype(float) for trace in (wide, lock)]
    return Record(starts, errors, means, *levels, stop=stop, end=float(time[-1]))


def read_record(path):
    """Read a record file: `# stop_s = X` and `# end_s = Y`, then rows of COLUMNS."""
    meta, rows = {}, []
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error

    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("#"):
            name, equals, value = text[1:].partition("=")
            if equals:
                try:
                    meta[name.strip()] = float(value)
                except ValueError:
                    raise ValueError(f"{path}, line {number}: {value.strip()!r} is not a number") from None
            continue
        if not text:
            continue
        fields = text.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise ValueError(f"{path}, line {number}: {error}") from None

    missing = [name for name in ("stop_s", "end_s") if name not in meta]
    if missing:
        raise ValueError(f"{path}: no {' or '.join(missing)} line")
    if not rows:
        raise ValueError(f"{path}: no cycles")
    data = np.array(rows)
    try:
        return Record(*data.T, stop=meta["stop_s"], end=meta["end_s"])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def write_record(path, record, note=""):
    """Write a record in the form that read_record takes."""
    with open(path, "w", encoding="ascii") as handle:
        if note:
            handle.write("".join(f"# {line}\n" for line in note.splitlines()))
        handle.write(f"# stop_s = {record.stop:.9e}\n# end_s = {record.end:.9e}\n")
        handle.write("# " + " ".join(COLUMNS) + "\n")
        for row in zip(record.time, record.error, record.vctrl, record.wide, record.lock):
            handle.write(f"{row[0]:.9e} {row[1]:.6e} {row[2]:.7f} {int(row[3])} {int(row[4])}\n")


# ------------------------------------------------------------------------------
#  Judgement
# ------------------------------------------------------------------------------

@dataclass
class Judgement:
    locked: bool
    failures: list = field(default_factory=list)
    slope: float = float("nan")
    residual: float = float("nan")
    offset: float = float("nan")
    vctrl: float = float("nan")
    vctrl_range: float = float("nan")


def judge(record, vdd, cycles=HOLD_CYCLES):
    """Whether the record shows a held lock over its last cycles, with every reason it does not.

    Locked needs all of: the run reached its stop time, lock asserted once and held, narrow
    mode at the end, a time-error slope and scatter about that slope within bounds, a static
    offset inside the quiet window, and a cycle-mean vctrl that is still and inside the
    control window.
    """
    if not np.isfinite(vdd) or vdd <= 2 * WINDOW_MARGIN_V:
        raise ValueError(f"supply {vdd!r} V leaves no control window")
    failures = []

    # run length
    if record.end < record.stop * (1 - 1e-9):
        failures.append(f"the run stopped at {record.end * 1e6:.4f} us, before its stop time "
                        f"{record.stop * 1e6:.4f} us")
    if record.time.size < cycles:
        failures.append(f"{record.time.size} cycles recorded, {cycles} needed")
        return Judgement(False, failures)

    # lock and mode
    rises = np.flatnonzero(np.diff(record.lock) > 0)
    falls = np.flatnonzero(np.diff(record.lock) < 0)
    if record.lock[-1] != 1:
        failures.append("lock is low at the end")
    elif falls.size and rises.size and falls[-1] > rises[0]:
        failures.append("lock fell after it first rose")
    if np.any(record.wide[-cycles:] != 0):
        failures.append(f"wide mode within the last {cycles} cycles")

    # time error
    tail = record.error[-cycles:]
    index = np.arange(cycles)
    slope, intercept = np.polyfit(index, tail, 1)
    residual = float(np.max(np.abs(tail - (intercept + slope * index))))
    offset = float(tail.mean())
    if abs(slope) >= SLOPE_MAX_S:
        failures.append(f"time error moves {slope * 1e12:+.3f} ps a cycle, "
                        f"{SLOPE_MAX_S * 1e12:.2f} ps or less needed")
    if residual > RESIDUAL_MAX_S:
        failures.append(f"time error scatters {residual * 1e12:.2f} ps about its trend, "
                        f"{RESIDUAL_MAX_S * 1e12:.1f} ps or less needed")
    if abs(offset) >= OFFSET_MAX_S:
        failures.append(f"static offset {offset * 1e12:.1f} ps is outside the quiet window")

    # control voltage
    vctrl = record.vctrl[-cycles:]
    spread = float(np.ptp(vctrl))
    if spread > VCTRL_STILL_V:
        failures.append(f"vctrl moves {spread * 1e3:.3f} mV over the last {cycles} cycles, "
                        f"{VCTRL_STILL_V * 1e3:.2f} mV or less needed")
    if vctrl.min() < WINDOW_MARGIN_V or vctrl.max() > vdd - WINDOW_MARGIN_V:
        failures.append(f"vctrl {vctrl.min():.4f} to {vctrl.max():.4f} V leaves the window "
                        f"{WINDOW_MARGIN_V:.2f} to {vdd - WINDOW_MARGIN_V:.2f} V")

    return Judgement(not failures, failures, float(slope), residual, offset, float(vctrl.mean()), spread)
