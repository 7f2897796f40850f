"""Edge counts and pulse widths for the divider and output-path benches."""

import numpy as np

from measure import MeasureError, edge_times


def counts_between(clock_edges, marker_edges):
    """Clock edges in each interval [marker k, marker k+1), one count per interval."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    marker_edges = np.asarray(marker_edges, dtype=float)
    if clock_edges.ndim != 1 or marker_edges.ndim != 1:
        raise MeasureError("edge lists must be 1-D")
    if marker_edges.size < 2:
        raise MeasureError(f"need two or more output edges, got {marker_edges.size}")
    if clock_edges.size < 2:
        raise MeasureError("need two or more clock edges")
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(marker_edges))):
        raise MeasureError("edge list holds a non-finite value")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(marker_edges) <= 0):
        raise MeasureError("edge times must increase")
    if marker_edges[0] < clock_edges[0] or marker_edges[-1] > clock_edges[-1]:
        raise MeasureError("output edges lie outside the clock record")
    index = np.searchsorted(clock_edges, marker_edges, side="left")
    return np.diff(index)


def count_error(counts, ratio):
    """Largest |count - ratio| over the intervals."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no counted intervals")
    if ratio <= 0:
        raise MeasureError("the ratio must be positive")
    return int(np.max(np.abs(counts.astype(int) - int(ratio))))


def divided_counts(time, clock, output, threshold, settle):
    """Input cycles per output cycle, from rising edges, over output edges after settle."""
    clock_edges = edge_times(time, clock, threshold, rising=True)
    output_edges = edge_times(time, output, threshold, rising=True)
    output_edges = output_edges[output_edges >= settle]
    if clock_edges.size:
        output_edges = output_edges[output_edges <= clock_edges[-1]]
    return counts_between(clock_edges, output_edges)


def pulse_widths(time, value, threshold):
    """Widths of the complete high and of the complete low pulses, in time order."""
    rising = edge_times(time, value, threshold, rising=True)
    falling = edge_times(time, value, threshold, rising=False)
    if rising.size + falling.size < 3:
        raise MeasureError("fewer than three edges: no complete pulse")
    edges = np.concatenate((rising, falling))
    kinds = np.concatenate((np.ones(rising.size, dtype=bool), np.zeros(falling.size, dtype=bool)))
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("edges do not alternate")
    widths = np.diff(edges)
    starts_high = kinds[:-1]
    return widths[starts_high], widths[~starts_high]


def shortest_pulse(time, value, threshold, start, stop):
    """Shortest complete high or low pulse that lies within [start, stop]."""
    if stop <= start:
        raise MeasureError("empty window")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = (time >= start) & (time <= stop)
    high, low = pulse_widths(time[keep], value[keep], threshold)
    widths = np.concatenate((high, low))
    if widths.size == 0:
        raise MeasureError("no complete pulse in the window")
    return float(np.min(widths))


def glitch_ratio_pct(switching, steady):
    """Shortest pulse through the select changes over the shortest steady pulse, in percent."""
    switching = np.asarray(switching, dtype=float)
    steady = np.asarray(steady, dtype=float)
    if switching.size == 0 or steady.size == 0:
        raise MeasureError("no pulse widths to compare")
    if np.any(~np.isfinite(switching)) or np.any(~np.isfinite(steady)) or np.any(steady <= 0):
        raise MeasureError("pulse widths must be finite and the steady ones positive")
    return float(100.0 * np.min(switching) / np.min(steady))
