# ------------------------------------------------------------------------------
# chop.py  chopped comparator trip, settling and kick measurements
# ------------------------------------------------------------------------------
import numpy as np

from model import measure


def _checked(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must hold at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _pair(first, second, names):
    first = _checked(first, names[0])
    second = _checked(second, names[1])
    if first.size != second.size:
        raise ValueError(f"{names[0]} holds {first.size} values and {names[1]} {second.size}")
    return first, second


# ------------------------------------------------------------------------------
# thresholds
# ------------------------------------------------------------------------------
def walk_trip(sweep, output, level):
    """Swept value where output falls through level, with the sweep in walk order.

    The walk must start with the output above level and cross it exactly once,
    so a sweep that stops short of the threshold or a comparator that chatters
    raises rather than reads a wrong threshold.
    """
    sweep, output = _pair(sweep, output, ("sweep", "output"))
    steps = np.diff(sweep)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("sweep must move in one direction")
    index = np.arange(sweep.size, dtype=float)
    falls = measure.crossings(index, output, level, "fall")
    rises = measure.crossings(index, output, level, "rise")
    if falls.size != 1 or rises.size:
        raise ValueError(f"output must fall through {level:g} once, found {falls.size} falls "
                         f"and {rises.size} rises")
    return float(np.interp(falls[0], index, sweep))


def chopped_offset(trip_low, trip_high):
    """Residual offset after combining, the mean of the two thresholds' vctrl - vref."""
    values = np.array([trip_low, trip_high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"thresholds must be finite, got {trip_low!r} and {trip_high!r}")
    return float(values.mean())


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = _checked(values, "values", minimum=1)
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# chop edges
# ------------------------------------------------------------------------------
def _edges(time, edges):
    edges = _checked(edges, "edges", minimum=1)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must rise strictly")
    if edges[0] < time[0] or edges[-1] >= time[-1]:
        raise ValueError(f"edges from {edges[0]:g} to {edges[-1]:g} s lie outside the record "
                         f"({time[0]:g} to {time[-1]:g} s)")
    return edges


def settle_times(time, output, edges, finals, band):
    """Time from each edge until output stays within band of its final level.

    Each edge's window runs to the next edge, the last to the end of the
    record, and an output still outside the band at the end of its window
    raises.
    """
    time, output = _pair(time, output, ("time", "output"))
    edges = _edges(time, edges)
    finals = _checked(finals, "finals", minimum=1)
    if finals.size != edges.size:
        raise ValueError(f"{edges.size} edges and {finals.size} final levels")
    if not band > 0:
        raise ValueError(f"band must be positive, got {band!r}")

    ends = np.append(edges[1:], time[-1])
    times = []
    for edge, end, final in zip(edges, ends, finals):
        inside = (time >= edge) & (time <= end)
        t, error = time[inside], np.abs(output[inside] - final)
        if t.size < 2 or error[-1] > band:
            raise ValueError(f"output not within {band:g} of {final:g} by {end:g} s "
                             f"after the edge at {edge:g} s")
        outside = np.flatnonzero(error > band)
        if not outside.size:
            times.append(0.0)
            continue
        last = outside[-1]
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        times.append(float(t[last] + fraction * (t[last + 1] - t[last]) - edge))
    return np.array(times)


def kicks(time, node, source, edges, window):
    """Peak of node - source within window after each edge, sign kept."""
    time, node = _pair(time, node, ("time", "node"))
    _, source = _pair(time, source, ("time", "source"))
    edges = _edges(time, edges)
    if not window > 0 or edges[-1] + window > time[-1]:
        raise ValueError(f"a window of {window:g} s after the last edge runs past the record")
    values = []
    for edge in edges:
        inside = (time >= edge) & (time <= edge + window)
        difference = node[inside] - source[inside]
        values.append(float(difference[np.argmax(np.abs(difference))]))
    return np.array(values)


def kick_charges(time, node, source, resistance, edges, window):
    """Charge that leaves node through resistance to source within window after each edge."""
    time, node = _pair(time, node, ("time", "node"))
    _, source = _pair(time, source, ("time", "source"))
    edges = _edges(time, edges)
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance!r}")
    if not window > 0 or edges[-1] + window > time[-1]:
        raise ValueError(f"a window of {window:g} s after the last edge runs past the record")
    current = (node - source) / resistance
    charges = []
    for edge in edges:
        inside = (time > edge) & (time < edge + window)
        x = np.concatenate(([edge], time[inside], [edge + window]))
        y = np.concatenate(([np.interp(edge, time, current)], current[inside],
                            [np.interp(edge + window, time, current)]))
        charges.append(float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2))
    return np.array(charges)
