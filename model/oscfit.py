"""Oscillator fit: frequency against control voltage for each band, from a fit file or the osc bench's table."""

import csv
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

PARAMS = Path(__file__).resolve().parent / "params"
WINDOW = (0.20, 0.50)
BANDS = 8


class FitError(ValueError):
    pass


def read_table(path):
    """Rows of band, vctrl (V) and f_ghz from the osc bench's CSV."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"band", "vctrl", "f_ghz"} <= set(reader.fieldnames):
            raise FitError(f"{path}: needs columns band, vctrl, f_ghz")
        for row in reader:
            try:
                band, vctrl, freq = int(row["band"]), float(row["vctrl"]), float(row["f_ghz"])
            except (TypeError, ValueError) as exc:
                raise FitError(f"{path}: bad row {row}") from exc
            if not (np.isfinite(vctrl) and np.isfinite(freq)) or freq <= 0:
                raise FitError(f"{path}: bad row {row}")
            table.setdefault(band, []).append((vctrl, freq))
    if sorted(table) != list(range(BANDS)):
        raise FitError(f"{path}: needs bands 0 to {BANDS - 1}, got {sorted(table)}")
    for band, points in table.items():
        if len(points) < 4:
            raise FitError(f"{path}: band {band} has fewer than four points")
        table[band] = sorted(points)
    return table


class OscFit:
    def __init__(self, table):
        self.table = {int(band): sorted(points) for band, points in table.items()}
        self.curves = {}
        for band, points in self.table.items():
            vctrl, freq = np.array(points).T
            if np.any(np.diff(vctrl) <= 0):
                raise FitError(f"band {band}: control voltages must be distinct")
            self.curves[band] = PchipInterpolator(vctrl, freq * 1e9)

    def frequency(self, band, vctrl):
        return float(self.curves[band](vctrl))

    def gain(self, band, vctrl):
        """Local gain dF/dV in Hz/V (negative: the ring slows as vctrl rises)."""
        return float(self.curves[band].derivative()(vctrl))

    def lock_point(self, target_hz, centre=0.35):
        """The band whose lock point for target_hz lies nearest the centre of the window, and that point."""
        best = None
        for band, curve in self.curves.items():
            grid = np.linspace(*WINDOW, 601)
            freq = curve(grid)
            if not (freq.min() <= target_hz <= freq.max()):
                continue
            k = int(np.argmin(np.abs(freq - target_hz)))
            # refine on the monotonic stretch around the nearest sample
            lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
            fine = np.linspace(lo, hi, 201)
            vctrl = float(fine[np.argmin(np.abs(curve(fine) - target_hz))])
            if best is None or abs(vctrl - centre) < abs(best[1] - centre):
                best = (band, vctrl)
        if best is None:
            raise FitError(f"no band reaches {target_hz / 1e9:.3f} GHz inside the control window")
        return best


def load(corner, folder=PARAMS):
    """The tuning curves of a corner's fit file, after the file's own checks."""
    # imported here because fit imports loop, which imports this module
    import fit

    data = fit.load(corner, folder)
    return OscFit({int(band): [tuple(point) for point in points] for band, points in data["bands"].items()})
