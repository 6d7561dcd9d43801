# ==============================================================================
#  correction.py            count and correction of two runs started in lock
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from .edges import check_edges, counts_between
from .timing import converges, time_error
from .waves import check_trace, integral

SHRINK_FACTOR    = 3
GAIN_SHARE       = 0.5
STATIC_TIME_S    = 50e-12
LOCK_POINT_MAX_S = 50e-12
APART_TOLERANCE  = 0.1
LEAD_S           = 1e-9
TESTS            = ("started", "counted", "sign", "gain", "static", "drift", "lock_point", "shrinks")
COLUMNS          = ("run", "cycle", "error_s", "charge_c", "count")
SETTINGS         = {"i_eff_a": "i_eff", "ratio": "ratio", "sense": "sense", "apart_s": "apart"}


# ------------------------------------------------------------------------------
#  Records
# ------------------------------------------------------------------------------

@dataclass
class Run:
    """One run: the time error at each judged reference edge, and the net pump charge into vctrl
    and the ring cycles of each reference cycle after it, so one error more than charges."""
    name: str
    errors: np.ndarray
    charges: np.ndarray
    counts: np.ndarray

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name or len(self.name.split()) != 1:
            raise ValueError(f"run name must be one word, not {self.name!r}")
        columns = []
        for label, column in (("errors", self.errors), ("charges", self.charges), ("counts", self.counts)):
            try:
                column = np.asarray(column, dtype=float)
            except (TypeError, ValueError) as error:
                raise ValueError(f"run {self.name}: {label} are not numbers ({error})") from None
            if column.ndim != 1:
                raise ValueError(f"run {self.name}: {label} must be a 1-D array, got shape {column.shape}")
            if not np.all(np.isfinite(column)):
                raise ValueError(f"run {self.name}: {label} are not finite in cycle "
                                 f"{int(np.argmin(np.isfinite(column)))}")
            columns.append(column)
        self.errors, self.charges, self.counts = columns
        if self.charges.size < 1:
            raise ValueError(f"run {self.name}: no cycles")
        if self.errors.size != self.charges.size + 1 or self.counts.size != self.charges.size:
            raise ValueError(f"run {self.name}: {self.errors.size} errors, {self.charges.size} charges and "
                             f"{self.counts.size} counts, where each cycle needs one of each and one more error")
        if np.any(self.counts != np.round(self.counts)):
            raise ValueError(f"run {self.name}: counts must be whole numbers")


@dataclass
class Record:
    """The two runs, the pump's DC net current I_eff (A), N, the sign of the tuning slope and the
    time (s) between the two runs' reference edges."""
    runs: tuple
    i_eff: float
    ratio: int
    sense: int = 1
    apart: float = 40e-12

    def __post_init__(self):
        self.runs = tuple(self.runs)
        if len(self.runs) != 2:
            raise ValueError(f"two runs are needed, {len(self.runs)} given")
        if not all(isinstance(run, Run) for run in self.runs):
            raise ValueError("each run must be a Run record")
        if self.runs[0].name == self.runs[1].name:
            raise ValueError(f"both runs are named {self.runs[0].name}")
        if not np.isfinite(self.i_eff) or self.i_eff <= 0:
            raise ValueError(f"I_eff must be a positive current, not {self.i_eff!r}")
        if self.ratio != int(self.ratio) or not 8 <= self.ratio <= 12:
            raise ValueError(f"N must be a whole number from 8 to 12, not {self.ratio!r}")
        if self.sense not in (1, -1):
            raise ValueError(f"sense must be 1 or -1, not {self.sense!r}")
        if not np.isfinite(self.apart) or self.apart <= 0:
            raise ValueError(f"the runs' reference edges must lie a positive time apart, not {self.apart!r}")
        self.i_eff, self.ratio, self.sense, self.apart = float(self.i_eff), int(self.ratio), int(self.sense), \
            float(self.apart)


def cycle_run(name, time, current, ref_edges, fb_edges, ring_edges, first, cycles, period, lead=LEAD_S):
    """Run record of a transistor run from its pump current (A) and its edges (s).

    Cycle k starts lead before the first judged feedback edge (first) plus k periods, so that it
    holds the whole of the pump pulses of its reference and feedback edges. Its error is that of
    the first reference edge after first - period / 2 plus k, and its count is the number of ring
    edges from the feedback edge after first - period / 2 plus k to the next.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of one or more, not {cycles!r}")
    cycles = int(cycles)
    time, current = check_trace(time, current, names=["time", "pump current"])
    ref = check_edges(ref_edges, 1, "reference edges")
    fb = check_edges(fb_edges, 1, "feedback edges")
    ref = ref[ref > first - period / 2][:cycles + 1]
    frames = fb[fb > first - period / 2][:cycles + 1]
    starts = first - lead + period * np.arange(cycles + 1)
    for label, size in (("reference edges", ref.size), ("feedback edges", frames.size)):
        if size < cycles + 1:
            raise ValueError(f"run {name} holds {size} {label} from the first judged one, {cycles + 1} needed")
    if starts[-1] > time[-1]:
        raise ValueError(f"run {name} ends at {time[-1]:.9g} s, before its last cycle's end at {starts[-1]:.9g} s")

    errors = time_error(ref, fb)
    charges = [integral(time, current, start, stop) for start, stop in zip(starts[:-1], starts[1:])]
    return Run(name, errors, charges, counts_between(ring_edges, frames))


def read_record(path):
    """Read a record file: `# i_eff_a`, `# ratio`, `# sense` and `# apart_s` lines, then rows of
    COLUMNS, whose last row in each run holds its closing error and a dash for charge and count."""
    meta, rows = {}, {}
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error

    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("#"):
            name, equals, value = text[1:].partition("=")
            if equals and name.strip() in SETTINGS:
                try:
                    meta[SETTINGS[name.strip()]] = float(value)
                except ValueError:
                    raise ValueError(f"{path}, line {number}: {value.strip()!r} is not a number") from None
            continue
        if not text:
            continue
        fields = text.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, {len(COLUMNS)} expected")
        run = rows.setdefault(fields[0], [])
        if run and run[-1][1] is None:
            raise ValueError(f"{path}, line {number}: run {fields[0]} goes on after its closing row")
        try:
            cycle = int(fields[1])
            error = float(fields[2])
            closing = fields[3] == "-" and fields[4] == "-"
            charge = None if closing else float(fields[3])
            count = None if closing else float(fields[4])
        except ValueError as problem:
            raise ValueError(f"{path}, line {number}: {problem}") from None
        if cycle != len(run):
            raise ValueError(f"{path}, line {number}: cycle {cycle} of run {fields[0]}, {len(run)} expected")
        run.append((error, charge, count))

    missing = [name for name, key in SETTINGS.items() if key not in meta]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} line")
    runs = []
    for name, run in rows.items():
        if run[-1][1] is not None:
            raise ValueError(f"{path}: run {name} has no closing row")
        errors, charges, counts = zip(*run)
        runs.append(Run(name, errors, charges[:-1], counts[:-1]))
    try:
        return Record(runs, **meta)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def write_record(path, record, note=""):
    """Write a record in the form that read_record takes."""
    with open(path, "w", encoding="ascii") as handle:
        if note:
            handle.write("".join(f"# {line}\n" for line in note.splitlines()))
        handle.write(f"# i_eff_a = {record.i_eff:.6e}\n# ratio = {record.ratio}\n# sense = {record.sense}\n"
                     f"# apart_s = {record.apart:.6e}\n")
        handle.write("# " + " ".join(COLUMNS) + "\n")
        for run in record.runs:
            for cycle, (error, charge, count) in enumerate(zip(run.errors, run.charges, run.counts)):
                handle.write(f"{run.name} {cycle} {error:.6e} {charge:.6e} {int(count)}\n")
            handle.write(f"{run.name} {run.charges.size} {run.errors[-1]:.6e} - -\n")


# ------------------------------------------------------------------------------
#  Judgement
# ------------------------------------------------------------------------------

@dataclass
class Judgement:
    ok: bool
    tests: dict
    failures: list = field(default_factory=list)
    difference: np.ndarray = None
    charge_difference: float = float("nan")
    gain_bound: float = float("nan")
    charge_bound: float = float("nan")
    static: float = float("nan")
    drift: float = float("nan")
    lock_point: float = float("nan")


def judge(record, cycles):
    """Count and correction over the first cycles of the two runs, with every reason that fails.

    Both runs start from one state, so the charge that the pump gives at the lock point is common
    to them and cancels in their difference. The difference of their first-cycle charges must
    correct the difference of their errors, with at least GAIN_SHARE of I_eff times it. The
    common part is held to I_eff times STATIC_TIME_S twice: as the mean of the first-cycle
    charges (the static charge) and as the mean of every cycle's charge in both runs (the
    drift). The drift is taken in charge rather than in time error, because the time error also
    moves with the ring's residual frequency error from the vctrl search (1 ps a cycle at
    50 ppm), and turning it into charge would need the filter and the oscillator's gain, which
    the runs do not measure. The zero-charge point of the line through the two first cycles is
    the lock point. Errors are feedback after reference, positive; charge is into vctrl.
    """
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be a whole number of two or more, not {cycles!r}")
    cycles = int(cycles)
    for run in record.runs:
        if run.charges.size < cycles:
            raise ValueError(f"run {run.name} holds {run.charges.size} cycles, {cycles} judged")
    errors = [run.errors[:cycles + 1] for run in record.runs]
    charges = [run.charges[:cycles] for run in record.runs]
    counts = [run.counts[:cycles] for run in record.runs]
    tests, failures = {}, []

    # start
    difference = errors[0] - errors[1]
    separation = abs(difference[0])
    tests["started"] = abs(separation - record.apart) <= APART_TOLERANCE * record.apart
    if not tests["started"]:
        failures.append(f"the first errors lie {separation * 1e12:.2f} ps apart, "
                        f"{record.apart * 1e12:.1f} ps within {APART_TOLERANCE:.0%} expected")

    # count
    tests["counted"] = all(np.all(values == record.ratio) for values in counts)
    if not tests["counted"]:
        for run, values in zip(record.runs, counts):
            wrong = np.flatnonzero(values != record.ratio)
            if wrong.size:
                failures.append(f"run {run.name} counts {int(values[wrong[0]])} ring cycles in cycle {wrong[0]}, "
                                f"{record.ratio} expected")

    # correction of the difference
    charge_difference = charges[0][0] - charges[1][0]
    gain_bound = GAIN_SHARE * record.i_eff * separation
    tests["sign"] = record.sense * charge_difference * difference[0] > 0
    if not tests["sign"]:
        failures.append(f"the first-cycle charges differ by {charge_difference * 1e15:+.4f} fC where the errors "
                        f"differ by {difference[0] * 1e12:+.2f} ps, which does not reduce the difference")
    tests["gain"] = abs(charge_difference) >= gain_bound
    if not tests["gain"]:
        failures.append(f"the first-cycle charges differ by {abs(charge_difference) * 1e15:.4f} fC, "
                        f"{gain_bound * 1e15:.4f} fC or more needed")

    # common charge
    charge_bound = record.i_eff * STATIC_TIME_S
    static = (charges[0][0] + charges[1][0]) / 2
    drift = float(np.mean(charges))
    for name, label, value in (("static", "static charge", static), ("drift", "mean charge a cycle", drift)):
        tests[name] = abs(value) <= charge_bound
        if not tests[name]:
            failures.append(f"{label} {value * 1e15:+.4f} fC, within {charge_bound * 1e15:.4f} fC needed")

    # lock point
    slope = (charges[0][0] - charges[1][0]) / difference[0] if difference[0] else 0.0
    if slope:
        lock_point = errors[0][0] - charges[0][0] / slope
        tests["lock_point"] = abs(lock_point) <= LOCK_POINT_MAX_S
        if not tests["lock_point"]:
            failures.append(f"lock point {lock_point * 1e12:+.1f} ps, within {LOCK_POINT_MAX_S * 1e12:.0f} ps needed")
    else:
        lock_point = float("nan")
        tests["lock_point"] = False
        failures.append("the first-cycle charges or errors are equal, so there is no lock point")

    # convergence
    tests["shrinks"] = bool(difference[0]) and converges(difference, SHRINK_FACTOR)
    if not tests["shrinks"]:
        failures.append(f"the error difference goes from {difference[0] * 1e12:+.2f} to "
                        f"{difference[-1] * 1e12:+.2f} ps and does not stay within 1/{SHRINK_FACTOR} of its start")

    tests = {name: bool(tests[name]) for name in TESTS}
    return Judgement(all(tests.values()), tests, failures, difference, float(charge_difference), gain_bound,
                     charge_bound, float(static), drift, float(lock_point))
