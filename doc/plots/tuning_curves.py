#!/usr/bin/env python3
# ==============================================================================
#  tuning_curves.py          band tuning curves at three corners
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^f_b(\d)_v(\d)\s*=\s*(\S+)\s*$")
CORNER = re.compile(r"^(tt|ss|ff)_(\d)p(\d+)V_(m?\d+)C$")
BANDS = 4
POINTS = 3
STYLES = {"tt": "-", "ss": "--", "ff": ":"}


def read_corner(log):
    """Tuning points of one vco run log, as {band: [f at bottom, middle, top]}."""
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            band, point, value = int(match[1]), int(match[2]), float(match[3])
            found[(band, point)] = value
    missing = [(b, p) for b in range(BANDS) for p in range(POINTS) if (b, p) not in found]
    if missing:
        raise ValueError(f"{log}: no f_b{missing[0][0]}_v{missing[0][1]}")
    if any(not 1 < value < 1e4 for value in found.values()):
        raise ValueError(f"{log}: a tuning point lies outside 1 MHz to 10 GHz")
    return {b: [found[(b, p)] for p in range(POINTS)] for b in range(BANDS)}


def collect(folders):
    """Every corner's curves from the vco run logs under the given signoff folders."""
    curves = {}
    for folder in folders:
        for log in sorted(Path(folder).glob("spec/vco/*/run.log")):
            match = CORNER.match(log.parent.name)
            if not match:
                raise ValueError(f"{log}: corner name {log.parent.name} not understood")
            vdd = int(match[2]) + int(match[3]) / 10 ** len(match[3])
            curves[log.parent.name] = (match[1], vdd, read_corner(log))
    if not curves:
        raise ValueError("no spec/vco/<corner>/run.log under " + ", ".join(folders))
    return curves


def draw(curves, output, title="", source=""):
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=80)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for name, (process, vdd, bands) in sorted(curves.items()):
        window = [0.35, vdd / 2, vdd - 0.35]
        for band, freqs in bands.items():
            label = f"band {band}" if process == "tt" else None
            axes.plot(window, freqs, STYLES[process], color=colours[band], marker="o", markersize=3, label=label)
    for process, style in STYLES.items():
        axes.plot([], [], style, color="grey", label=process)
    axes.axhspan(400, 600, color="0.92", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    note = "Made by doc/plots/tuning_curves.py" + (f" from {source}" if source else "")
    figure.savefig(output, metadata={"Description": note})


def main():
    parser = argparse.ArgumentParser(description="Draw the vco bench's tuning curves.")
    parser.add_argument("folders", nargs="+", help="signoff output folders holding spec/vco/<corner>/run.log")
    parser.add_argument("--title", default="", help="commit of the runs")
    parser.add_argument("--source", default="", help="runs that wrote the logs, kept in the PNG")
    parser.add_argument("--output", default="doc/img/tuning_curves.png")
    args = parser.parse_args()
    try:
        curves = collect(args.folders)
    except (OSError, ValueError) as error:
        print(f"tuning_curves: {error}", file=sys.stderr)
        return 1
    draw(curves, args.output, args.title, args.source)
    print(f"tuning_curves: {len(curves)} corners drawn into {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
