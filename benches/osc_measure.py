"""Oscillator measurements: frequency from edges, band tables, overlap, local against two-point gain, and supply pushing."""

import numpy as np

from measure import MeasureError, edge_times


def _curve(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape:
        raise MeasureError("vctrl and frequency must be 1-D and of equal length")
    if vctrl.size < 2:
        raise MeasureError("a curve needs at least two points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise MeasureError("curve holds a non-finite value")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("vctrl must increase")
    return vctrl, freq


def period_frequencies(time, value, threshold):
    """Frequency of every cycle between rising edges, placed at the cycle's midpoint."""
    edges = edge_times(time, value, threshold, rising=True)
    if edges.size < 3:
        raise MeasureError(f"need at least three rising edges, got {edges.size}")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edge times must increase")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / periods


def mean_frequency(time, value, threshold, start, stop):
    """Whole cycles between the first and last rising edge inside [start, stop], over their time."""
    edges = edge_times(time, value, threshold, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"need at least three rising edges in the window, got {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def resample(vctrl, freq, grid, half_width):
    """Frequency on a vctrl grid, from a quadratic fit to the samples within half_width of each point."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.shape != freq.shape or vctrl.ndim != 1:
        raise MeasureError("vctrl and frequency must be 1-D and of equal length")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise MeasureError("samples hold a non-finite value")
    out = []
    for point in np.asarray(grid, dtype=float):
        near = np.abs(vctrl - point) <= half_width
        if np.count_nonzero(near) < 4:
            raise MeasureError(f"fewer than four samples near vctrl = {point:.4f} V")
        out.append(np.polyfit(vctrl[near] - point, freq[near], 2)[-1])
    return np.array(out)


def band_overlap_pct(low_band, high_band):
    """Overlap of two bands' frequency ranges, as a share of the narrower span."""
    low_band = np.asarray(low_band, dtype=float)
    high_band = np.asarray(high_band, dtype=float)
    if low_band.size < 2 or high_band.size < 2:
        raise MeasureError("a band needs at least two frequencies")
    if not (np.all(np.isfinite(low_band)) and np.all(np.isfinite(high_band))):
        raise MeasureError("band holds a non-finite value")
    span_low = np.ptp(low_band)
    span_high = np.ptp(high_band)
    narrower = min(span_low, span_high)
    if narrower <= 0:
        raise MeasureError("a band has no span")
    shared = min(low_band.max(), high_band.max()) - max(low_band.min(), high_band.min())
    return 100.0 * shared / narrower


def overlap_min_pct(bands):
    """Smallest overlap of adjacent bands; bands is a list of frequency arrays in code order."""
    if len(bands) < 2:
        raise MeasureError("need at least two bands")
    return min(band_overlap_pct(bands[k], bands[k + 1]) for k in range(len(bands) - 1))


def local_gain(vctrl, freq):
    """dF/dV on a uniform grid: five-point stencil inside, one-sided at the two ends of each side."""
    vctrl, freq = _curve(vctrl, freq)
    step = np.diff(vctrl)
    if not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise MeasureError("local gain needs a uniform vctrl grid")
    if vctrl.size < 5:
        raise MeasureError("local gain needs at least five points")
    h = step[0]
    gain = np.gradient(freq, h, edge_order=2)
    inner = slice(2, -2)
    gain[inner] = (freq[:-4] - 8 * freq[1:-3] + 8 * freq[3:-1] - freq[4:]) / (12 * h)
    return gain


def gain_ratios(vctrl, freq, spacing=0.05):
    """Local gain over the two-point gain across spacing, at every grid point that has both ends."""
    vctrl, freq = _curve(vctrl, freq)
    h = vctrl[1] - vctrl[0]
    reach = int(round(spacing / 2 / h))
    if reach < 1 or not np.isclose(reach * h * 2, spacing, rtol=1e-6):
        raise MeasureError("the grid step must divide half the two-point spacing")
    if vctrl.size < 2 * reach + 1:
        raise MeasureError("the grid is shorter than the two-point spacing")
    gain = local_gain(vctrl, freq)
    centre = np.arange(reach, vctrl.size - reach)
    chord = (freq[centre + reach] - freq[centre - reach]) / (vctrl[centre + reach] - vctrl[centre - reach])
    if np.any(chord == 0):
        raise MeasureError("two-point gain is zero")
    return vctrl[centre], gain[centre] / chord


def gain_ratio_worst(ratios):
    """max(r, 1/r) over the ratios; a ratio of the wrong sign means a fold in the curve."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0:
        raise MeasureError("no gain ratios")
    if not np.all(np.isfinite(ratios)):
        raise MeasureError("gain ratio holds a non-finite value")
    if np.any(ratios <= 0):
        raise MeasureError("local and two-point gain differ in sign")
    return float(np.max(np.maximum(ratios, 1.0 / ratios)))


def crossing(vctrl, freq, target):
    """vctrl where the curve first meets target, linearly interpolated."""
    vctrl, freq = _curve(vctrl, freq)
    above = freq >= target
    change = np.nonzero(above[:-1] != above[1:])[0]
    if change.size == 0:
        raise MeasureError(f"curve never reaches {target}")
    k = change[0]
    return float(vctrl[k] + (target - freq[k]) * (vctrl[k + 1] - vctrl[k]) / (freq[k + 1] - freq[k]))


def gain_at_frequency(vctrl, freq, target):
    """Local gain where the curve meets target, with the vctrl of that point."""
    point = crossing(vctrl, freq, target)
    gain = local_gain(vctrl, freq)
    return point, float(np.interp(point, np.asarray(vctrl, dtype=float), gain))


def supply_slope(supplies, freqs):
    """Frequency change per volt between the lowest and highest supply, in whatever order they came."""
    supplies = np.asarray(supplies, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if supplies.ndim != 1 or supplies.shape != freqs.shape or supplies.size < 2:
        raise MeasureError("need two or more supplies with a frequency each")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise MeasureError("supplies and frequencies must be finite, frequencies positive")
    low, high = int(np.argmin(supplies)), int(np.argmax(supplies))
    if supplies[high] - supplies[low] <= 0:
        raise MeasureError("the supplies do not differ")
    return float((freqs[high] - freqs[low]) / (supplies[high] - supplies[low]))
