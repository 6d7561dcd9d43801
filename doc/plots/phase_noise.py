#!/usr/bin/env python3
# ==============================================================================
#  phase_noise.py            phase noise by source for the datasheet
# ==============================================================================

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"ring_free": "ring and bias, free-running", "ring": "ring stages", "bias": "bias chain",
          "pump": "pumps", "filter": "filter", "reference": "reference path"}


def read(path):
    """The bench's table: a comment line, a header of column names, then rows of numbers."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise ValueError(f"{path}: not a phase noise table from the model bench")
    title, columns = lines[0].lstrip("# "), lines[1].split()
    if columns[0] != "offset_hz" or set(columns[1:]) - set(LABELS):
        raise ValueError(f"{path}: unexpected columns {columns}")
    data = np.array([[float(field) for field in line.split()] for line in lines[2:]])
    if data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: rows do not match the header")
    return title, columns, data


def main():
    parser = argparse.ArgumentParser(description="Draw the phase noise table that benches/model.py writes.")
    parser.add_argument("table", help="phase_noise.txt from a model bench run")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--run", required=True, help="command and commit that made the table, for the caption")
    arguments = parser.parse_args()

    title, columns, data = read(arguments.table)
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for index, name in enumerate(columns[1:], start=1):
        style = "--" if name == "ring_free" else "-"
        axes.semilogx(data[:, 0], data[:, index], style, label=LABELS[name], linewidth=1.2)

    # total of the shaped sources
    shaped = [index for index, name in enumerate(columns) if name not in ("offset_hz", "ring_free")]
    total = 10 * np.log10(np.sum(10 ** (data[:, shaped] / 10), axis=1))
    axes.semilogx(data[:, 0], total, "k:", label="total, locked", linewidth=1.8)

    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(title.split(";")[0], fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.text(0.01, 0.005, f"Drawn by doc/plots/phase_noise.py from {arguments.run}", fontsize=5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.image)


if __name__ == "__main__":
    main()
