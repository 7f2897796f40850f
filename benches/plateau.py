"""vctrl held at plateaus: the stimulus, the ring's frequency on each, and the curve between them."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from measure import MeasureError, edge_times

EDGE = 20e-12
# the ring takes up a new vctrl within its next cycle
SETTLE_CYCLES = 0.5
COUNT_CYCLES = 4.0
MIN_CYCLES = 3
# adjacent bands differ by at most 1.24 in frequency over the corners, so a band's frequencies over
# this ratio are safe lower bounds for the next slower band
BAND_STEP_BOUND = 1.3


class ShortPlateau(MeasureError):
    """A plateau held too few ring cycles: rerun it longer."""


@dataclass(frozen=True)
class Plateau:
    level: float
    begin: float
    count_from: float
    end: float


def plan(levels, periods, start, settle_cycles=SETTLE_CYCLES, count_cycles=COUNT_CYCLES):
    """Plateaus in the given order, each long enough for settle_cycles and count_cycles of the
    expected period at its level, after start seconds of start-up."""
    levels = np.asarray(levels, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or levels.shape != periods.shape:
        raise MeasureError("levels and periods must be 1-D, non-empty and of equal length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(periods))) or np.any(periods <= 0):
        raise MeasureError("levels must be finite and periods positive")
    if not (np.isfinite(start) and start > 0):
        raise MeasureError(f"start-up {start!r} must be positive")
    out = []
    begin = start
    for level, period in zip(levels, periods):
        count_from = begin + EDGE + settle_cycles * period
        end = count_from + count_cycles * period
        out.append(Plateau(float(level), float(begin), float(count_from), float(end)))
        begin = end
    return out


def pwl(plateaus, name="vc", node="vctrl", ramp=100e-12):
    """A PWL source that rises with the supply to the first level and steps from plateau to plateau."""
    if not plateaus:
        raise MeasureError("no plateaus")
    if plateaus[0].begin <= ramp:
        raise MeasureError("the first plateau begins before the supply is up")
    points = [(0.0, 0.0), (ramp, plateaus[0].level)]
    for plateau in plateaus:
        points.append((plateau.begin + EDGE, plateau.level))
        points.append((plateau.end, plateau.level))
    text = " ".join(f"{instant:.6e} {level:.6g}" for instant, level in points)
    return f"{name} {node} 0 pwl({text})"


def stop_time(plateaus):
    return plateaus[-1].end


def frequencies(time, value, threshold, plateaus, min_cycles=MIN_CYCLES):
    """Mean frequency over the whole cycles counted on each plateau; ShortPlateau where too few."""
    edges = edge_times(time, value, threshold, rising=True)
    out = []
    for plateau in plateaus:
        inside = edges[(edges >= plateau.count_from) & (edges <= plateau.end)]
        cycles = inside.size - 1
        if cycles < min_cycles:
            raise ShortPlateau(f"{max(cycles, 0)} whole cycles on the plateau at {plateau.level:.4f} V, "
                               f"fewer than {min_cycles}")
        out.append(cycles / (inside[-1] - inside[0]))
    return np.array(out)


def periods_below(freqs, ratio=BAND_STEP_BOUND):
    """Expected periods for the next slower band from one band's frequencies (Hz)."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError("frequencies must be finite and positive")
    return ratio / freqs


def curve(levels, freqs, grid):
    """Frequency on a grid from a cubic spline through the plateaus; the grid must lie within them."""
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if levels.ndim != 1 or levels.shape != freqs.shape or levels.size < 4:
        raise MeasureError("a curve needs four or more plateaus of level and frequency")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(freqs))):
        raise MeasureError("plateaus hold a non-finite value")
    order = np.argsort(levels)
    levels, freqs = levels[order], freqs[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("plateau levels repeat")
    if grid.min() < levels[0] - 1e-9 or grid.max() > levels[-1] + 1e-9:
        raise MeasureError(f"grid {grid.min():.4f} to {grid.max():.4f} V reaches beyond the plateaus")
    return CubicSpline(levels, freqs)(grid)
