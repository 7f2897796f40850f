#!/usr/bin/env python3
"""Lock transient plot: phase error per reference cycle and control voltage, from lock_tt.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: lock.py LOCK_TT_CSV OUT_PNG")
    rows = list(csv.DictReader(open(sys.argv[1], newline="")))
    if not rows:
        raise SystemExit(f"{sys.argv[1]}: no rows")
    t = [float(row["t_ns"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    vctrl = [float(row["vctrl"]) * 1e3 for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True, dpi=100)
    top.plot(t, error, ".-", markersize=3, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title("lock_tt: N = 20, tt, transistors", fontsize=10)
    bottom.plot(t, vctrl, ".-", markersize=3, linewidth=0.8, color="tab:red")
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
