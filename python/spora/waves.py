# ==============================================================================
#  waves.py                 ngspice wrdata tables and sampled traces
# ==============================================================================

import numpy as np


# ------------------------------------------------------------------------------
#  Traces
# ------------------------------------------------------------------------------

def check_trace(time, *values, names=None):
    """Return time and values as float arrays, checked as one sampled trace."""
    if names is None:
        names = ["time"] + [f"trace {position}" for position in range(1, len(values) + 1)]

    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError(f"time must be a 1-D array of two or more samples, got shape {time.shape}")

    arrays = [time]
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise ValueError(f"{names[len(arrays)]} has shape {value.shape} but time has shape {time.shape}")
        arrays.append(value)

    for name, array in zip(names, arrays):
        finite = np.isfinite(array)
        if not np.all(finite):
            raise ValueError(f"{name} is not finite at sample {int(np.argmin(finite))}")

    step = np.diff(time)
    if np.any(step <= 0):
        index = int(np.argmax(step <= 0)) + 1
        raise ValueError(f"time does not increase at sample {index} "
                         f"({time[index]:.9g} s after {time[index - 1]:.9g} s)")
    return tuple(arrays)


def integral(time, value, start, stop):
    """Trapezoid integral of value from start to stop (s), inside the data."""
    time, value = check_trace(time, value)
    if not start < stop:
        raise ValueError(f"window start {start!r} s is not before its stop {stop!r} s")
    if not time[0] <= start or not stop <= time[-1]:
        raise ValueError(f"window {start:.9g} to {stop:.9g} s lies outside the data "
                         f"({time[0]:.9g} to {time[-1]:.9g} s)")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1])) / 2)


# ------------------------------------------------------------------------------
#  wrdata tables
# ------------------------------------------------------------------------------

def read_table(path, names):
    """Read an ngspice wrdata file into arrays keyed by the names asked for.

    The deck must set wr_singlescale and wr_vecnames, so that the file holds
    one header line of vector names and then rows of numbers with time first.
    Names match without regard to case, because ngspice writes them in lower
    case. Time is always returned, under the key "time".

    Time points closer together than the printed digits come out equal and
    fail the time check. A long run should raise numdgt (option numdgt=12).
    """
    if isinstance(names, str):
        raise ValueError(f"names must be a list of vector names, not the string {names!r}")

    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            body = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error

    # header
    if not header:
        raise ValueError(f"{path}: empty file or blank header line")
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line of vector names (set wr_vecnames)")
    columns = [name.lower() for name in header]
    if columns[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    if columns.count("time") > 1:
        raise ValueError(f"{path}: time is written more than once (set wr_singlescale)")
    repeated = sorted({name for name in columns if columns.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: column names repeat ({', '.join(repeated)})")

    wanted = [name for name in names if name.lower() != "time"]
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} "
                         f"(columns are {', '.join(header)})")

    # rows
    rows = []
    for number, line in enumerate(body.splitlines(), start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, "
                             f"header has {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}, line {number}: {error}") from error
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, two or more needed")

    data = np.array(rows)
    try:
        check_trace(*data.T, names=header)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error

    table = {"time": data[:, 0]}
    for name in wanted:
        table[name] = data[:, columns.index(name.lower())]
    return table
