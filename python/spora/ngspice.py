# ==============================================================================
#  ngspice.py                batch ngspice runs for the command benches
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|undefined parameter|could not find|"
                   r"too (few|many) parameters|singular matrix", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff runs the bench at, from its environment."""
    try:
        return {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
                "folder": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "name": os.environ["SIGNOFF_CORNER"]}
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run the bench through signoff") from None


def run(deck, folder, name):
    """Run one deck in batch mode in folder and return its log. Any error line or a non-zero exit raises."""
    return finish(start(deck, folder, name))


def start(deck, folder, name):
    """Start one deck in the background; finish() waits for it. Used for runs that go side by side."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = open(folder / f"{name}.log", "w")
    return name, folder, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                               stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)


def finish(started):
    name, folder, log, process = started
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text()
    found = FATAL.search(text)
    if code or found:
        line = found[0] if found else f"exit code {code}"
        raise SimulationError(f"ngspice run {name} failed: {line.strip()} (see {folder / name}.log)")
    return text
