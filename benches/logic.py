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
PARAMS  = ROOT / "tests" / "cases" / "model_typical.params"
FIGURES = ("failures", "unknown_outputs")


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


def main():
    if not VVP.is_file():
        sys.exit(f"logic: {VVP} is missing, run make rtl")
    run = subprocess.run(["vvp", "-n", str(VVP), f"+params={PARAMS}"], cwd=ROOT, capture_output=True, text=True)
    lines = run.stdout.splitlines()

    # case lines and failed checks, for the record
    for line in lines:
        if line.startswith(("case ", "FAIL", "ASSERTION")):
            print(line)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        sys.exit(f"logic: testbench exited with {run.returncode}")
    try:
        counts = figures(lines)
    except ValueError as error:
        sys.exit(f"logic: {error}")

    print(f"cases = {sum(line.startswith('case ') for line in lines)}")
    for name in FIGURES:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    main()
