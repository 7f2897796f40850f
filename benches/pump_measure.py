"""Static phase error and reference spur from detector-and-pump waveforms."""

import numpy as np

from measure import MeasureError, _checked

UNIFORM_POINTS = 1024


def cycle_charges(time, current, centres, period):
    """Charge of current over one period centred on each instant."""
    time, current = _checked(time, current)
    centres = np.asarray(centres, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if centres.size == 0 or not np.all(np.isfinite(centres)):
        raise MeasureError("no cycles to integrate")
    begin, end = centres - period / 2, centres + period / 2
    if begin.min() < time[0] or end.max() > time[-1]:
        raise MeasureError("a cycle lies outside the waveform")
    running = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.interp(end, time, running) - np.interp(begin, time, running)


def zero_offset(offsets, charges):
    """Offset at which the net charge per cycle is zero, linear between the points that bracket it.

    The feedback late (positive offset) lengthens up, which steers the sink, so the charge must fall as
    the offset grows. Without a bracket the line through the two points nearest zero charge is extended.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError("need at least two offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("offsets or charges hold a non-finite value")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must be distinct")
    if not np.all(np.diff(charges) < 0):
        raise MeasureError("the charge does not fall as the feedback gets later: the pump corrects the wrong way")
    below = np.nonzero(charges <= 0)[0]
    if below.size and below[0] > 0:
        k = below[0] - 1
    elif below.size:
        k = 0
    else:
        k = offsets.size - 2
    t0, t1, q0, q1 = offsets[k], offsets[k + 1], charges[k], charges[k + 1]
    return float(t0 - q0 * (t1 - t0) / (q1 - q0))


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    return float(values.flat[int(np.argmax(np.abs(values)))])


def ripple_amplitude(time, value, start, period, cycles):
    """Amplitude of the component at 1/period over whole cycles, after the drift from end to end is taken out."""
    time, value = _checked(time, value)
    if period <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError("need a positive period and a whole number of cycles")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the cycles lie outside the waveform")
    points = UNIFORM_POINTS * int(cycles)
    grid = start + period * cycles * np.arange(points) / points
    uniform = np.interp(grid, time, value)
    # the residual charge of a cycle ramps the control node; a periodic wave returns to its start, so
    # the change from end to end is that ramp alone
    drift = np.interp(stop, time, value) - uniform[0]
    uniform = uniform - drift * (grid - start) / (stop - start)
    spectrum = np.fft.rfft(uniform)
    return float(2 * np.abs(spectrum[int(cycles)]) / points)


def spur_dbc(ripple, kvco_hz_per_v, ref_hz):
    """Sideband of a ring whose control node carries a sine of this amplitude at the reference."""
    if not (ripple > 0 and ref_hz > 0 and np.isfinite(kvco_hz_per_v) and kvco_hz_per_v != 0):
        raise MeasureError("ripple, gain and reference must be non-zero")
    index = abs(kvco_hz_per_v) * ripple / ref_hz
    return float(20 * np.log10(index / 2))


def highest(values):
    """The largest value, for the worst of several spurs."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    return float(values.max())
