# ------------------------------------------------------------------------------
# measure.py  edge, jitter, spur, lock and power measurements
# ------------------------------------------------------------------------------
"""Measurements on transient waveforms and edge times, in SI units.

Edge times are in seconds and must rise strictly. A clock edge is placed on
the reference grid by the global count of edges from the first one inside the
reference edges, so a cycle slip shows as a step of one output period in its
time-interval error (TIE) rather than being folded away.
"""
from collections import namedtuple

import numpy as np

Worst = namedtuple("Worst", "value stream values")
Worst.__doc__ = "Worst figure over several edge streams, the stream it came from and every value."

SPUR_FLOOR_DBC = -300.0


# ------------------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------------------
def _series(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite "
                         f"(index {int(np.flatnonzero(~np.isfinite(array))[0])})")
    return array


def _rising(values, name, minimum=1):
    array = _series(values, name, minimum)
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"{name} is not strictly increasing "
                         f"(index {index + 1}: {array[index + 1]!r} after {array[index]!r})")
    return array


def _waveform(t, v, t_name, v_name):
    t = _rising(t, t_name, minimum=2)
    v = _series(v, v_name, minimum=2)
    if v.size != t.size:
        raise ValueError(f"{v_name} holds {v.size} values and {t_name} {t.size}")
    return t, v


def _ratio(n, minimum=1, name="n"):
    if isinstance(n, bool) or not np.isfinite(n) or int(n) != n or n < minimum:
        raise ValueError(f"{name} must be a whole number of at least {minimum}, got {n!r}")
    return int(n)


def _streams(streams):
    if isinstance(streams, dict):
        named = dict(streams)
    elif isinstance(streams, (list, tuple)) and streams and np.ndim(streams[0]) == 1:
        named = dict(enumerate(streams))
    else:
        named = {0: streams}
    if not named:
        raise ValueError("no edge stream given")
    return named


def _worst(values):
    stream = max(values, key=lambda key: values[key])
    return Worst(values[stream], stream, values)


# ------------------------------------------------------------------------------
# edges
# ------------------------------------------------------------------------------
def crossings(t, v, level, edge):
    """Times where v crosses level upward ('rise') or downward ('fall').

    The time is interpolated linearly between the two samples around the
    crossing, so the time grid may be non-uniform. A sample exactly at level
    counts as above it.
    """
    t, v = _waveform(t, v, "t", "v")
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level!r}")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def window(edges, start, end):
    """Edges with start <= edge < end."""
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges < end)]


def cycle_counts(ref_edges, clk_edges):
    """Number of clock edges in each reference cycle [ref_k, ref_k+1)."""
    ref = _rising(ref_edges, "ref_edges", minimum=2)
    clk = _rising(clk_edges, "clk_edges")
    return np.diff(np.searchsorted(clk, ref, side="left"))


# ------------------------------------------------------------------------------
# time-interval error
# ------------------------------------------------------------------------------
def _grid(ref, n):
    period = np.diff(ref)
    steps = np.arange(n) / n
    inner = (ref[:-1, None] + period[:, None] * steps[None, :]).ravel()
    return np.append(inner, ref[-1])


def _tie(ref_edges, clk_edges, n):
    ref = _rising(ref_edges, "ref_edges", minimum=2)
    clk = _rising(clk_edges, "clk_edges")
    n = _ratio(n)

    inside = clk[(clk >= ref[0]) & (clk < ref[-1])]
    if inside.size == 0:
        raise ValueError(f"no clock edge lies between the first and last reference edge "
                         f"({ref[0]:.6g} s to {ref[-1]:.6g} s)")

    # First edge to its nearest grid point, every later edge to the next one
    cycle = np.searchsorted(ref, inside[0], side="right") - 1
    period = ref[cycle + 1] - ref[cycle]
    first = cycle * n + int(np.round((inside[0] - ref[cycle]) / period * n))
    grid = _grid(ref, n)
    index = first + np.arange(inside.size)
    keep = index < grid.size
    inside, index = inside[keep], index[keep]
    return inside, inside - grid[index], index


def tie(ref_edges, clk_edges, n):
    """Time and TIE of every clock edge inside the reference edges.

    The ideal grid holds n points in each reference cycle, spaced by that
    cycle's own length over n and anchored on its reference edge. A late
    edge has a positive error.
    """
    times, errors, _ = _tie(ref_edges, clk_edges, n)
    return times, errors


def dj_pp(ref_edges, streams, n):
    """Peak-to-peak TIE, each stream's mean removed, worst over the streams.

    streams is one edge array, a list of them or a dict of them by name
    (for example clk0_rise, clk0_fall, clk90_rise). Removing each mean leaves
    out the static duty and quadrature offsets. Returns Worst in seconds.
    """
    values = {}
    for stream, edges in _streams(streams).items():
        _, errors, _ = _tie(ref_edges, edges, n)
        values[stream] = float(np.ptp(errors - errors.mean()))
    return _worst(values)


def spur_dbc(ref_edges, streams, n):
    """Reference spur at the fref offset from the TIE sequence, in dBc.

    The component of the TIE at fref is taken over the largest whole number
    of reference cycles, amplitude A in seconds. The phase amplitude is
    phi = 2 pi f0 A with f0 = n fref, and the spur of narrow-band phase
    modulation is 20 log10(phi / 2). Returns Worst over the streams.
    """
    n = _ratio(n, minimum=2)
    ref = _rising(ref_edges, "ref_edges", minimum=2)
    values = {}
    for stream, edges in _streams(streams).items():
        _, errors, index = _tie(ref, edges, n)
        whole = (errors.size // n) * n
        if whole == 0:
            raise ValueError(f"stream {stream!r} spans less than one reference cycle "
                             f"({errors.size} edges, {n} needed)")
        errors, index = errors[:whole], index[:whole]
        first, last = index[0] // n, index[-1] // n
        f_ref = 1.0 / np.mean(np.diff(ref[first:last + 2]))

        # Grid position in reference cycles keeps the bin exactly on fref
        phasor = np.exp(-2j * np.pi * index / n)
        amplitude = 2.0 * abs(np.sum((errors - errors.mean()) * phasor)) / whole
        phi = 2 * np.pi * n * f_ref * amplitude

        # An exact clock has no spur at all, so the floor keeps the figure a number
        with np.errstate(divide="ignore"):
            level = 20 * np.log10(phi / 2)
        values[stream] = float(max(level, SPUR_FLOOR_DBC))
    return _worst(values)


# ------------------------------------------------------------------------------
# averages
# ------------------------------------------------------------------------------
def _integral(t, y, start, end):
    inner = (t > start) & (t < end)
    x = np.concatenate(([start], t[inner], [end]))
    z = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(end, t, y)]))
    return float(np.sum((z[1:] + z[:-1]) * np.diff(x)) / 2)


def _cycle_means(t, y, edges):
    return np.array([_integral(t, y, a, b) / (b - a) for a, b in zip(edges[:-1], edges[1:])])


def _drift(times, values):
    if not np.all(np.isfinite(values)):
        return float("nan")
    slope = np.polyfit(times - times[0], values, 1)[0]
    return float(slope * (times[-1] - times[0]))


def power_mw(t, i_supply, vdd, t0, t1):
    """Mean power in mW delivered by a supply source over [t0, t1].

    i_supply is the ngspice current of the source, which is negative while
    the source delivers power, so a working supply gives a positive result.
    vdd is a number or a waveform on the same time points. The trapezoid
    rule runs over the real time points, cut exactly at t0 and t1.
    """
    t, current = _waveform(t, i_supply, "t", "i_supply")
    if np.ndim(vdd) == 0:
        voltage = np.full_like(t, _series([vdd], "vdd")[0])
    else:
        _, voltage = _waveform(t, vdd, "t", "vdd")
    if not (np.isfinite(t0) and np.isfinite(t1) and t0 < t1):
        raise ValueError(f"power window [{t0!r}, {t1!r}] is empty or not finite")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"power window [{t0:.6g}, {t1:.6g}] s lies outside the waveform "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    return float(-_integral(t, voltage * current, t0, t1) / (t1 - t0) * 1e3)


# ------------------------------------------------------------------------------
# lock
# ------------------------------------------------------------------------------
def lock_report(ref_edges, clk_edges, n, vctrl_t, vctrl, window_start, window_end,
                settle_cycles=10, phase_tol=5e-12, hold_tol=10e-12,
                vctrl_tol=5e-3, drift_tol=5e-3):
    """Whether the loop has locked before the window and holds it to the end.

    The window holds the whole reference cycles between window_start and
    window_end, and the stretch holds the settle_cycles reference cycles
    just before it. clk_edges are the rising edges of one output. The loop
    reads locked when all four conditions hold:

    ============= =============================================================
    no_slip       every cycle of the stretch and the window holds exactly n
                  clock edges, the cycles being moved earlier so that their
                  bounds fall half an output period from the clock edges, and
                  the per-cycle mean TIE stays on one lock point (a move of a
                  quarter output period or more from the first cycle of the
                  stretch is a half-period slip)
    phase_settled the mean TIE over the stretch is within phase_tol (5 ps) of
                  the window mean, and its linear trend across the stretch is
                  below phase_tol
    vctrl_settled the mean vctrl over the stretch is within vctrl_tol (5 mV) of
                  the window mean, and its linear drift across the window is
                  below drift_tol (5 mV)
    held          no slip in the window, and every per-cycle mean TIE of the
                  window is within hold_tol (10 ps) of the window mean
    ============= =============================================================

    Phase figures are per-reference-cycle means of the TIE (tie with n),
    vctrl figures are per-cycle time averages, so ripple at fref and its
    harmonics cancels. Every value of the returned dict is a number: the
    flags are 1 or 0, times in seconds and voltages in volts.
    """
    ref = _rising(ref_edges, "ref_edges", minimum=2)
    clk = _rising(clk_edges, "clk_edges")
    n = _ratio(n)
    vctrl_t, vctrl = _waveform(vctrl_t, vctrl, "vctrl_t", "vctrl")
    settle_cycles = _ratio(settle_cycles, minimum=2, name="settle_cycles")
    if not window_start < window_end:
        raise ValueError(f"window [{window_start!r}, {window_end!r}] is empty")

    # Cycles of the stretch and the window
    first = int(np.searchsorted(ref, window_start, side="left"))
    last = int(np.searchsorted(ref, window_end, side="right")) - 1
    cycles = last - first
    if cycles < 4:
        raise ValueError(f"window [{window_start:.6g}, {window_end:.6g}] s holds {cycles} "
                         "whole reference cycles, at least 4 needed")
    if first < settle_cycles:
        raise ValueError(f"window opens after {first} reference cycles, "
                         f"{settle_cycles} needed before it")
    start = first - settle_cycles
    span = ref[start:last + 1]
    if vctrl_t[0] > span[0] or vctrl_t[-1] < span[-1]:
        raise ValueError(f"vctrl [{vctrl_t[0]:.6g}, {vctrl_t[-1]:.6g}] s does not cover "
                         f"the stretch and window [{span[0]:.6g}, {span[-1]:.6g}] s")

    # TIE from one cycle early, so that an early first edge still counts
    lead = 1 if start > 0 else 0
    _, errors, index = _tie(ref[start - lead:last + 1], clk, n)

    # Cycle slips
    # Cycle bounds are moved earlier, to half an output period from the mean
    # clock edge. A clock edge on a reference edge would otherwise flip between
    # cycles and read as a slip.
    output_period = np.mean(np.diff(span)) / n
    offset = np.angle(np.mean(np.exp(2j * np.pi * errors / output_period)))
    shift = (offset / (2 * np.pi) + 0.5) % 1.0 * output_period - output_period
    counts = cycle_counts(span + shift, clk)
    slips = int(np.count_nonzero(counts != n))
    window_slips = int(np.count_nonzero(counts[settle_cycles:] != n))

    # Phase error per reference cycle
    owner = index // n - lead
    phase = np.full(span.size - 1, np.nan)
    for cycle in np.unique(owner[(owner >= 0) & (owner < span.size - 1)]):
        phase[cycle] = errors[owner == cycle].mean()

    # Half-period slips
    # The short across stage 1 has two lock points a ring period, so the ring
    # can slip by half a period with every cycle still holding n edges.
    lock_point = np.round((phase - phase[0]) / (output_period / 2))
    moves = np.abs(np.diff(lock_point))
    moves[~np.isfinite(moves)] = 1

    # An even move is a whole-period slip, already counted above
    moves = moves % 2
    half_slips = int(np.count_nonzero(moves))
    window_half_slips = int(np.count_nonzero(moves[settle_cycles - 1:]))
    slips += half_slips
    window_slips += window_half_slips

    # A cycle without edges leaves NaN, which fails every comparison below
    stretch_phase, window_phase = phase[:settle_cycles], phase[settle_cycles:]
    phase_mean = float(window_phase.mean())
    phase_settle = float(abs(stretch_phase.mean() - phase_mean))
    phase_trend = abs(_drift(span[:settle_cycles], stretch_phase))
    phase_hold = float(np.max(abs(window_phase - phase_mean)))

    # Control voltage per reference cycle
    level = _cycle_means(vctrl_t, vctrl, span)
    vctrl_mean = float(level[settle_cycles:].mean())
    vctrl_settle = float(abs(level[:settle_cycles].mean() - vctrl_mean))
    vctrl_drift = abs(_drift(span[settle_cycles:-1], level[settle_cycles:]))

    flags = {
        "no_slip":        int(slips == 0),
        "phase_settled":  int(phase_settle < phase_tol and phase_trend < phase_tol),
        "vctrl_settled":  int(vctrl_settle < vctrl_tol and vctrl_drift < drift_tol),
        "held":           int(window_slips == 0 and phase_hold < hold_tol),
    }
    return {
        "locked":         int(all(flags.values())),
        **flags,
        "cycles":         cycles,
        "slips":          slips,
        "half_slips":     half_slips,
        "count_min":      int(counts.min()),
        "count_max":      int(counts.max()),
        "phase_mean_s":   phase_mean,
        "phase_settle_s": phase_settle,
        "phase_trend_s":  phase_trend,
        "phase_hold_s":   phase_hold,
        "vctrl_mean_v":   vctrl_mean,
        "vctrl_settle_v": vctrl_settle,
        "vctrl_drift_v":  vctrl_drift,
    }
