#!/usr/bin/env python3
# ==============================================================================
#  logic.py                  controller bench closed around the loop model
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
VVP     = ROOT / "build" / "rtl" / "spora_logic_tb.vvp"
CASES   = ROOT / "tests" / "cases"
FIGURES = ("failures", "unknown_outputs")

# the design values and the model bench's fits at the three corners
PARAMETER_FILES = (CASES / "model_typical.params",
                   CASES / "model_tt_1p20V_27C.params",
                   CASES / "model_ss_1p14V_125C.params",
                   CASES / "model_ff_1p26V_m40C.params")


def figures(lines):
    """The testbench's closing figures, each exactly once and an integer."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            if not re.fullmatch(r"\d+", match.group(2)):
                raise ValueError(f"{match.group(1)} is not a count: {match.group(2)}")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no line for {', '.join(missing)}")
    return found


def run_file(params):
    """One run of every case on one parameter file; its counts, or an error text."""
    run = subprocess.run(["vvp", "-n", str(VVP), f"+params={params}"], cwd=ROOT, capture_output=True, text=True)
    lines = run.stdout.splitlines()

    # case lines and failed checks, for the record
    for line in lines:
        if line.startswith(("case ", "FAIL", "ASSERTION")):
            print(f"{params.stem}: {line}")
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        return None, sum(line.startswith("case ") for line in lines), f"testbench exited with {run.returncode}"
    try:
        counts = figures(lines)
    except ValueError as error:
        return None, 0, str(error)
    return counts, sum(line.startswith("case ") for line in lines), None


def main():
    if not VVP.is_file():
        sys.exit(f"logic: {VVP} is missing, run make rtl")
    missing = [str(path) for path in PARAMETER_FILES if not path.is_file()]
    if missing:
        sys.exit(f"logic: parameter file missing: {', '.join(missing)}")

    totals = dict.fromkeys(FIGURES, 0)
    cases = 0
    errors = []
    for params in PARAMETER_FILES:
        counts, ran, error = run_file(params)
        cases += ran
        if error:
            errors.append(f"{params.name}: {error}")
            continue
        print(f"# {params.name}: {ran} cases, {counts['failures']} failed checks, "
              f"{counts['unknown_outputs']} unknown outputs")
        for name in FIGURES:
            totals[name] += counts[name]
    if errors:
        sys.exit("logic: " + "; ".join(errors))

    print(f"cases = {cases}")
    for name in FIGURES:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    main()
