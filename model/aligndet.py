# ------------------------------------------------------------------------------
# aligndet.py  first-edge, correction and null of the alignment detector
# ------------------------------------------------------------------------------
import numpy as np

RATIO = 8


def _series(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must hold at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _rising(values, name, minimum=1):
    array = _series(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return array


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------
def crossings(time, signal):
    """Zero crossings of a differential signal and their sense (+1 rising, -1 falling)."""
    time = _rising(time, "time", minimum=2)
    signal = _series(signal, "signal", minimum=2)
    if signal.size != time.size:
        raise ValueError(f"signal holds {signal.size} values and time {time.size}")
    above = signal >= 0.0
    index = np.flatnonzero(above[:-1] != above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    times = t0 - v0 * (t1 - t0) / (v1 - v0)
    senses = np.where(v1 > v0, 1, -1)
    return times, senses


def free_period(times, senses, start, stop, minimum=4):
    """Period from a line through the rising crossings inside [start, stop]."""
    times = _series(times, "times")
    senses = _series(senses, "senses")
    if senses.size != times.size:
        raise ValueError(f"{times.size} crossings and {senses.size} senses")
    inside = times[(times >= start) & (times <= stop) & (senses > 0)]
    if inside.size < minimum:
        raise ValueError(f"{inside.size} rising crossings between {start:.6g} and {stop:.6g} s, "
                         f"{minimum} needed")
    return float(np.polyfit(np.arange(inside.size), inside, 1)[0])


def first_edge(times, senses, pulse, period, since, minimum=2):
    """Shift of the first crossing after pulse against the undisturbed ring.

    The undisturbed crossing is carried on from the crossings of the same sense
    between since and pulse, a whole number of periods at a time. Returns the
    crossing, its sense and the shift (negative when the edge comes early).
    """
    times = _series(times, "times")
    senses = _series(senses, "senses")
    if senses.size != times.size:
        raise ValueError(f"{times.size} crossings and {senses.size} senses")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period!r}")
    after = np.flatnonzero(times > pulse)
    if after.size == 0:
        raise ValueError(f"no crossing after {pulse:.6g} s")
    first, sense = times[after[0]], senses[after[0]]
    before = times[(times >= since) & (times < pulse) & (senses == sense)]
    if before.size < minimum:
        raise ValueError(f"{before.size} crossings of the same sense before {pulse:.6g} s, "
                         f"{minimum} needed")
    counts = np.round((first - before) / period)
    undisturbed = float(np.mean(before + counts * period))
    return float(first), int(sense), float(first - undisturbed)


def correction(reference_period, period, ratio=RATIO):
    """Correction of each pulse in lock: positive where it retards a ring that runs fast."""
    if not (reference_period > 0 and period > 0):
        raise ValueError("periods must be positive")
    return float(reference_period - ratio * period)


# ------------------------------------------------------------------------------
# null
# ------------------------------------------------------------------------------
def null(x, y):
    """x where y crosses zero, by a straight line through the two points about
    the sign change. x must rise strictly, and y must change sign exactly once."""
    x = _rising(x, "x", minimum=2)
    y = _series(y, "y", minimum=2)
    if y.size != x.size:
        raise ValueError(f"{x.size} x values and {y.size} y values")
    signs = np.sign(y)
    changes = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    zeros = np.flatnonzero(signs == 0)
    if zeros.size:
        return float(x[zeros[0]])
    if changes.size != 1:
        raise ValueError(f"y changes sign {changes.size} times, once needed")
    i = changes[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def null_or_line(x, y):
    """null(x, y) where y changes sign inside x, else the zero of a straight-line
    fit; the second value says which."""
    try:
        return null(x, y), True
    except ValueError:
        x = _rising(x, "x", minimum=2)
        y = _series(y, "y", minimum=2)
        if y.size != x.size:
            raise
        slope, offset = np.polyfit(x, y, 1)
        if slope == 0:
            raise
        return float(-offset / slope), False


def at(x, y, where):
    """y interpolated at where, inside the span of x."""
    x = _rising(x, "x", minimum=2)
    y = _series(y, "y", minimum=2)
    if y.size != x.size:
        raise ValueError(f"{x.size} x values and {y.size} y values")
    if not x[0] <= where <= x[-1]:
        raise ValueError(f"{where!r} lies outside [{x[0]:.6g}, {x[-1]:.6g}]")
    return float(np.interp(where, x, y))


def flip(shifts, decisions):
    """Shift at which a run of decisions, in order of rising shift, changes once.

    The flip sits half way between the last shift of one decision and the first
    of the other, so a comparator that chatters or never flips raises.
    """
    shifts = _rising(shifts, "shifts", minimum=2)
    decisions = _series(decisions, "decisions", minimum=2)
    if decisions.size != shifts.size:
        raise ValueError(f"{shifts.size} shifts and {decisions.size} decisions")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size != 1:
        raise ValueError(f"the decision changes {changes.size} times, once needed")
    i = changes[0]
    return float(0.5 * (shifts[i] + shifts[i + 1]))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = _series(values, "values")
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# sub-reference spur of a gated cycle
# ------------------------------------------------------------------------------
def spur_dbc(times, deviations, reference_period, frequency, cycles=64):
    """Largest sideband at k fref / cycles (k = 1 to cycles - 1) from a frame of
    that many reference cycles holding one gated cycle.

    times are the edges of the disturbed cycles (s) and deviations their time
    error against the steady cycle (s); every edge outside them is taken as
    undisturbed. The edge count of the frame is cycles times the edges of one
    cycle, so the mean over the frame divides by it. A time error a cos(2 pi f t)
    gives sidebands of pi f0 a, which is 2 pi f0 |X| for the mean X below.
    """
    times = _series(times, "times")
    deviations = _series(deviations, "deviations")
    if deviations.size != times.size:
        raise ValueError(f"{times.size} edges and {deviations.size} deviations")
    if not (reference_period > 0 and frequency > 0):
        raise ValueError("reference period and frequency must be positive")
    span = times.max() - times.min()
    if span >= cycles * reference_period:
        raise ValueError("the disturbed edges span more than the frame")
    edges = cycles * int(round(reference_period * frequency))
    offsets = np.arange(1, cycles) / (cycles * reference_period)
    phasors = np.exp(-2j * np.pi * offsets[:, None] * times[None, :]) @ deviations / edges
    levels = 20 * np.log10(np.maximum(2 * np.pi * frequency * np.abs(phasors), 1e-30))
    best = int(np.argmax(levels))
    return float(levels[best]), float(offsets[best])
