#!/usr/bin/env python3
"""Tuning curves of the osc bench at each corner, one panel a corner, from each run's tuning.csv."""

import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent


def read(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"{path}: no rows")
    return curves


def run_folder(paths):
    """The report folder that holds every input, relative to the project where it lies inside it."""
    parents = [Path(path).resolve().parents for path in paths]
    common = next((folder for folder in parents[0] if all(folder in other for other in parents)), Path("/"))
    try:
        return common.relative_to(ROOT).as_posix()
    except ValueError:
        return common.as_posix()


def main():
    if len(sys.argv) < 3 or any("=" not in item for item in sys.argv[2:]):
        raise SystemExit("usage: tuning_corners.py OUT_PNG CORNER=TUNING_CSV ...")
    inputs = [item.split("=", 1) for item in sys.argv[2:]]
    figure, axes = plt.subplots(1, len(inputs), figsize=(2.1 * len(inputs) + 0.6, 2.8), dpi=72, sharey=True,
                                squeeze=False)
    for axis, (corner, path) in zip(axes[0], inputs):
        curves = read(path)
        for band in sorted(curves):
            points = sorted(curves[band])
            axis.plot([p[0] for p in points], [p[1] for p in points], linewidth=0.9, label=f"{band}")
        axis.axhspan(4.0, 6.0, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("vctrl (V)", fontsize=7)
        axis.tick_params(labelsize=6)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("frequency (GHz)", fontsize=7)
    axes[0][-1].legend(title="band", fontsize=5, title_fontsize=6, ncol=2)
    figure.suptitle(f"Oscillator tuning (osc bench, transistors), run {run_folder([p for _, p in inputs])}",
                    fontsize=7)
    figure.tight_layout()
    figure.savefig(sys.argv[1], pil_kwargs={"optimize": True})


if __name__ == "__main__":
    main()
