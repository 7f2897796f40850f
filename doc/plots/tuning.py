#!/usr/bin/env python3
"""Tuning curves from the osc bench's tuning.csv."""

import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def run_name(path):
    """The run folder of the table, relative to the project root where it lies inside it."""
    path = Path(path).resolve()
    root = Path(__file__).resolve().parent.parent.parent
    try:
        return f"osc bench run {path.parent.relative_to(root)}"
    except ValueError:
        return f"osc bench run {path.parent}"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: tuning.py TUNING_CSV OUT_PNG")
    curves = defaultdict(list)
    with open(sys.argv[1]) as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"no rows in {sys.argv[1]}")

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    for band in sorted(curves):
        points = sorted(curves[band])
        axis.plot([p[0] for p in points], [p[1] for p in points], label=f"band {band}")
    axis.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Oscillator tuning, tt\n{run_name(sys.argv[1])}", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
