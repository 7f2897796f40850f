#!/usr/bin/env python3
"""Settling runs of the lock bench at each corner: phase error and vctrl per reference cycle."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    rows = list(csv.DictReader(open(path, newline="")))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return ([float(row["t_ns"]) for row in rows], [float(row["phase_error_ps"]) for row in rows],
            [float(row["vctrl"]) * 1e3 for row in rows])


def run_folder(paths):
    """The folder that holds every input, relative to the project where it lies inside it."""
    root = Path(__file__).resolve().parent.parent.parent
    parents = [Path(path).resolve().parents for path in paths]
    common = next((folder for folder in parents[0] if all(folder in other for other in parents)), Path("/"))
    try:
        return common.relative_to(root).as_posix()
    except ValueError:
        return common.as_posix()


def main():
    if len(sys.argv) < 3 or any("=" not in item for item in sys.argv[2:]):
        raise SystemExit("usage: lock_corners.py OUT_PNG CORNER=SETTLE_CSV ...")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True, dpi=100)
    for item in sys.argv[2:]:
        corner, path = item.split("=", 1)
        t, error, vctrl = read(path)
        start = t[0]
        t = [value - start for value in t]
        top.plot(t, error, ".-", markersize=2, linewidth=0.8, label=corner)
        bottom.plot(t, [value - vctrl[-1] for value in vctrl], linewidth=0.8, label=corner)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    run = run_folder([item.split("=", 1)[1] for item in sys.argv[2:]])
    top.set_title(f"lock bench settling runs, N = 20 (fitted ring and dividers)\nrun {run}", fontsize=9)
    top.legend(fontsize=8)
    bottom.set_ylabel("vctrl - final (mV)")
    bottom.set_xlabel("time from the first moved edge (ns)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[1])


if __name__ == "__main__":
    main()
