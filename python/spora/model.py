# ==============================================================================
#  model.py                  runs of the real-number loop model in Icarus
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import pll

VVP             = pll.ROOT / "build" / "model" / "spora_model_tb.vvp"
NUMBER          = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# figures that each case must print
CASE_FIGURES    = {"cold": ("band", "cal_fail", "lock", "final_error_ps", "cold_lock_us"),
                   "relock": ("band", "lock", "relock_peak_ps", "final_error_ps", "relock_us"),
                   "step": ("band", "step_start_ps", "step_peak_ps", "step_final_ps", "step_settle_us")}
TRACE_COLUMNS   = ("time", "error", "vctrl", "wide", "lock")


class ModelError(RuntimeError):
    pass


def command(params, case, ratio=None, trace=None, plusargs=(), vvp=VVP):
    """The vvp command line of one model run."""
    if case not in CASE_FIGURES:
        raise ValueError(f"unknown case {case!r} (one of {', '.join(CASE_FIGURES)})")
    line = ["vvp", "-n", str(vvp), f"+params={params}", f"+case={case}"]
    if ratio is not None:
        pll.divider_bits(ratio)
        line.append(f"+ndiv={int(ratio)}")
    if trace is not None:
        line.append(f"+trace={trace}")
    for argument in plusargs:
        if not re.fullmatch(r"\w+=\S+", argument):
            raise ValueError(f"plusarg {argument!r} is not name=value")
        line.append(f"+{argument}")
    return line


def figures(text, case):
    """The `name = value` figures of one run's output, checked for the case's own."""
    if re.search(r"^(FATAL|ERROR)\b|\$fatal|^ASSERTION\b", text, re.M):
        line = re.search(r"^.*(FATAL|ERROR|\$fatal|ASSERTION).*$", text, re.M)[0]
        raise ModelError(f"model run failed: {line.strip()}")
    values = {}
    for name, value in re.findall(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", text, re.M):
        values[name] = float(value)
    missing = [name for name in CASE_FIGURES[case] + ("assertion_failures",) if name not in values]
    if missing:
        raise ModelError(f"model case {case} printed no {', '.join(missing)}")
    if values["assertion_failures"] != 0:
        raise ModelError(f"model case {case}: {values['assertion_failures']:.0f} assertions failed")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"model case {case}: {name} is not finite")
    return values


def start(params, case, folder, name, ratio=None, trace=False, plusargs=(), vvp=VVP):
    """Start one model run in the background, writing NAME.log (and NAME.trace) in folder."""
    folder = Path(folder)
    if not Path(vvp).is_file():
        raise ModelError(f"{vvp} is missing: run make all")
    trace_path = folder / f"{name}.trace" if trace else None
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(command(params, case, ratio, trace_path, plusargs, vvp), cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return {"name": name, "case": case, "folder": folder, "log": log, "process": process, "trace": trace_path}


def finish(started):
    """Wait for a started run; its figures, with the trace read back when one was asked for."""
    code = started["process"].wait()
    started["log"].close()
    text = (started["folder"] / f"{started['name']}.log").read_text()
    if code:
        raise ModelError(f"model run {started['name']} exited with {code}: {text.strip().splitlines()[-1:]}")
    values = figures(text, started["case"])
    if started["trace"] is not None:
        values["trace"] = read_trace(started["trace"])
    return values


def run(params, case, folder, name, ratio=None, trace=False, plusargs=(), vvp=VVP):
    """One model run: vvp spora_model_tb.vvp +params=FILE +case=CASE [+ndiv=N] [+trace=FILE] [+plusargs].

    Returns the figures printed as `name = value`; a failed run, a fatal
    message, a failed assertion or a missing figure raises ModelError.
    """
    return finish(start(params, case, folder, name, ratio, trace, plusargs, vvp))


def run_all(runs, folder, jobs, vvp=VVP):
    """Runs {name: (params, case, ratio, plusargs)} with at most jobs at once; {name: figures}."""
    pending, running, results = list(runs.items()), [], {}
    try:
        while pending or running:
            while pending and len(running) < jobs:
                name, (params, case, ratio, plusargs) = pending.pop(0)
                running.append(start(params, case, folder, name, ratio, False, plusargs, vvp))
            started = running.pop(0)
            results[started["name"]] = finish(started)
    finally:
        for started in running:
            started["process"].kill()
            started["process"].wait()
            started["log"].close()
    return results


def read_trace(path):
    """A trace file as arrays: time (s), error (s), vctrl (V), wide and lock (0 or 1)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(TRACE_COLUMNS):
            raise ModelError(f"{path}, line {number}: {len(fields)} fields, {len(TRACE_COLUMNS)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}, line {number}: not numbers: {line!r}") from None
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} lines, two or more needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: time does not increase")
    if not np.all(np.isin(data[:, 3:], (0, 1))):
        raise ModelError(f"{path}: wide and lock must be 0 or 1")
    return {name: data[:, index] for index, name in enumerate(TRACE_COLUMNS)}
