#!/usr/bin/env python3
# ==============================================================================
#  lock_transient.py         settling run: time error, vctrl and mode
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from spora import lock  # noqa: E402

OUTPUT = Path(__file__).resolve().parents[1] / "img" / "lock_transient.png"


def main():
    parser = argparse.ArgumentParser(description="Draw a settling run's per-cycle record.")
    parser.add_argument("record", help="settle.cycles from the loop bench's run folder")
    parser.add_argument("--title", default="", help="corner and commit of the run")
    parser.add_argument("--source", default="", help="run that wrote the record, kept in the PNG")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()

    record = lock.read_record(arguments.record)
    micro = (record.time - record.time[0]) * 1e6

    # three panels on one time axis
    figure, (error, vctrl, mode) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=80,
                                                gridspec_kw={"height_ratios": [3, 2, 1]})
    error.plot(micro, record.error * 1e12, color="tab:blue", linewidth=1)
    error.axhline(0, color="grey", linewidth=0.5)
    error.set_ylabel("time error (ps)")
    if arguments.title:
        error.set_title(arguments.title, fontsize=9)

    vctrl.plot(micro, record.vctrl, color="tab:red", linewidth=1)
    vctrl.set_ylabel("vctrl (V)")

    mode.step(micro, record.wide, where="post", color="tab:green", linewidth=1, label="wide")
    mode.step(micro, record.lock * 0.9, where="post", color="tab:purple", linewidth=1, label="lock")
    mode.set_yticks([0, 1])
    mode.set_ylim(-0.2, 1.2)
    mode.set_ylabel("mode")
    mode.legend(loc="center right", fontsize=7, frameon=False)
    mode.set_xlabel("time from the first judged reference edge (us)")

    for axis in (error, vctrl, mode):
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    note = "Made by doc/plots/lock_transient.py" + (f" from {arguments.source}" if arguments.source else "")
    figure.savefig(arguments.output, metadata={"Description": note})


if __name__ == "__main__":
    main()
