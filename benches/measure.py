"""Time-domain measurements on simulated waveforms: edges, phase error, hold, counts, power."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    return time, value


def edge_times(time, value, threshold, rising=True):
    """Threshold crossings, linearly interpolated, in the chosen direction."""
    time, value = _checked(time, value)
    above = value >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(v1 != v0, (threshold - v0) / (v1 - v0), 0.0)
    return t0 + fraction * (t1 - t0)


def pair_edges(ref_edges, fb_edges, period):
    """Phase error per reference cycle: each reference edge against the nearest feedback edge.

    The error is fb minus ref, so a positive value means the feedback is late (oscillator slow).
    Reference edges with no feedback edge within half a period are left out.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to pair")
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1) if fb_edges.size > 1 \
        else np.zeros(ref_edges.size, dtype=int)
    if fb_edges.size > 1:
        before = fb_edges[index - 1]
        after = fb_edges[index]
        nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    else:
        nearest = np.full(ref_edges.size, fb_edges[0])
    error = nearest - ref_edges
    keep = np.abs(error) < period / 2
    return ref_edges[keep], error[keep]


def settle_hold(errors, cycles=8):
    """Settled value (mean of the last cycles) and the largest departure from it there."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"need at least {cycles} cycles of phase error, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase error holds a non-finite value")
    tail = errors[-cycles:]
    settled = float(np.mean(tail))
    return settled, float(np.max(np.abs(tail - settled)))


def cycles_between(edges, start, stop):
    """Oscillator cycles elapsed between two instants, with the fraction interpolated."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need at least two oscillator edges")
    if start < edges[0] or stop > edges[-1] or stop <= start:
        raise MeasureError("the window must lie inside the oscillator's edges")

    def position(instant):
        k = np.searchsorted(edges, instant, side="right") - 1
        k = min(max(k, 0), edges.size - 2)
        return k + (instant - edges[k]) / (edges[k + 1] - edges[k])

    return position(stop) - position(start)


def count_error(osc_edges, ref_edges, ratio, cycles=8):
    """|oscillator cycles over the last reference cycles minus cycles x ratio|, in whole cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} reference edges, got {ref_edges.size}")
    counted = cycles_between(osc_edges, ref_edges[-cycles - 1], ref_edges[-1])
    return int(abs(round(counted) - cycles * ratio))


def average_power(time, voltage, current, start, stop):
    """Mean of supply voltage times the current delivered, over [start, stop], trapezoidal."""
    time, voltage = _checked(time, voltage)
    _, current = _checked(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window lies outside the waveform")
    grid = time[(time > start) & (time < stop)]
    grid = np.concatenate(([start], grid, [stop]))
    power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))


def settle_drift(errors, cycles=8):
    """Movement of the settled value: |mean of the last cycles - mean of the cycles before them|."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * cycles:
        raise MeasureError(f"need at least {2 * cycles} cycles of phase error, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase error holds a non-finite value")
    return float(abs(np.mean(errors[-cycles:]) - np.mean(errors[-2 * cycles:-cycles])))


def sample(time, value, instants):
    """Waveform values at instants inside it, linearly interpolated."""
    time, value = _checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasureError("no instants to sample")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def net_charge(time, v_zero, v_ctrl, c1, c2, instants):
    """Charge into the filter between consecutive instants, C1 dV(nz) + C2 dV(vctrl)."""
    if not (c1 > 0 and c2 > 0):
        raise MeasureError("filter capacitors must be positive")
    instants = np.asarray(instants, dtype=float)
    if instants.size < 2 or np.any(np.diff(instants) <= 0):
        raise MeasureError("need at least two increasing instants")
    zero = sample(time, v_zero, instants)
    ctrl = sample(time, v_ctrl, instants)
    return c1 * np.diff(zero) + c2 * np.diff(ctrl)


def sign_check(errors, charges, before, margin):
    """Wrong-sign and judged cycles of a correction.

    The feedback late (error above the error before the move) means the ring is slow and needs a lower
    vctrl, so the charge into vctrl must be negative, and the other way round. Cycles within margin of
    the error before the move are not judged; a judged cycle with no charge counts as wrong.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("errors and charges must be 1-D, non-empty and of equal length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges)) and np.isfinite(before)):
        raise MeasureError("errors or charges hold a non-finite value")
    if margin < 0:
        raise MeasureError("margin must not be negative")
    offset = errors - before
    judged = np.abs(offset) >= margin
    wrong = judged & ~(charges * offset < 0)
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))
