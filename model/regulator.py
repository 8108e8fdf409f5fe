# ------------------------------------------------------------------------------
# regulator.py  level and settling of the regulated ring supply
# ------------------------------------------------------------------------------
import re

import numpy as np

from model.ngspice import SimulationError

LEVEL = re.compile(r"^v\(vring\)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def operating_level(text):
    """v(vring) as printed once by an operating point."""
    found = LEVEL.findall(text)
    if len(found) != 1:
        raise SimulationError(f"expected one v(vring) in the log, found {len(found)}")
    return float(found[0])


def period_means(time, signal, edges):
    """Mean of signal over every period between consecutive edges, at the period ends."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.size < 2 or signal.shape != time.shape:
        raise SimulationError(f"waveform holds {time.size} times and {signal.size} values")
    if edges.size < 2:
        raise SimulationError("fewer than two edges for a period mean")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise SimulationError("an edge lies outside the waveform")

    # integral on a grid that holds every edge exactly
    grid = np.union1d(time, edges)
    values = np.interp(grid, time, signal)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))])
    at_edges = np.interp(edges, grid, integral)
    return edges[1:], np.diff(at_edges) / np.diff(edges)


def settle_time(times, values, start, tolerance, final_share=0.2):
    """Time from start until values stay within tolerance of their final value.

    The final value is the mean of the last final_share of the samples after
    start. Its two halves must agree within a quarter of the tolerance, and
    every sample in it must lie inside the band, or the signal has not
    settled and the check fails.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise SimulationError("times and values differ in shape")
    after = times >= start
    count = int(after.sum() * final_share)
    if count < 4:
        raise SimulationError(f"too few samples after {start:.4e} s for a final value")
    times, values = times[after], values[after]
    tail = values[-count:]
    final = tail.mean()
    half = count // 2
    if abs(tail[:half].mean() - tail[half:].mean()) > tolerance / 4:
        raise SimulationError(f"still drifting by more than {tolerance / 4:.3g} at the end")
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size and outside[-1] >= values.size - count:
        raise SimulationError(f"still outside {tolerance:.3g} of the final value at the end")
    if not outside.size:
        return 0.0, final
    return times[outside[-1] + 1] - start, final


def window_mean(times, values, start, stop):
    """Mean of the samples between start and stop."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 2:
        raise SimulationError(f"fewer than two samples between {start:.4e} and {stop:.4e} s")
    return values[inside].mean()
