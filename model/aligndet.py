# ------------------------------------------------------------------------------
# aligndet.py  first-edge, spacing and null of the alignment detector
# ------------------------------------------------------------------------------
from collections import namedtuple

import numpy as np

RATIO = 8

Turn = namedtuple("Turn", "value clipped")
Turn.__doc__ = "Shift at which the decisions turn, and whether it lies beyond the readings."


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


def pulse_phase(times, senses, centre, period):
    """Pulse centre after the last falling crossing before it, in periods."""
    times = _series(times, "times")
    senses = _series(senses, "senses")
    if senses.size != times.size:
        raise ValueError(f"{times.size} crossings and {senses.size} senses")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period!r}")
    before = times[(times < centre) & (senses < 0)]
    if before.size == 0:
        raise ValueError(f"no falling crossing before {centre:.6g} s")
    return float((centre - before[-1]) / period)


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


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = _series(values, "values")
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# spacings and readings
# ------------------------------------------------------------------------------
def spacing(first, second, after):
    """Time from the first edge of first after the given moment to the next
    edge of second (clk270 rising to clk0 rising, for example)."""
    first = _rising(first, "first")
    second = _rising(second, "second")
    start = first[first > after]
    if start.size == 0:
        raise ValueError(f"no edge of the first clock after {after:.6g} s")
    end = second[second > start[0]]
    if end.size == 0:
        raise ValueError(f"no edge of the second clock after {start[0]:.6g} s")
    return float(end[0] - start[0])


def spacing_error_deg(value, period):
    """A quarter-period spacing less a quarter of period, in degrees of period."""
    if not period > 0:
        raise ValueError(f"period must be positive, got {period!r}")
    if not np.isfinite(value):
        raise ValueError(f"spacing must be finite, got {value!r}")
    return float((value - period / 4) / period * 360.0)


def held(capa, capb, chop):
    """Held voltage of a reading, positive when the window across the pulse was
    the longer one. With chop low cap A takes that window, with chop high cap B,
    and each cap falls with the length of its window."""
    if chop not in (0, 1):
        raise ValueError(f"chop must be 0 or 1, got {chop!r}")
    if not (np.isfinite(capa) and np.isfinite(capb)):
        raise ValueError("held voltages must be finite")
    return float(capb - capa) if chop == 0 else float(capa - capb)


def decision(late, chop):
    """The cell's late output combined with the chop of its reading: 1 when the
    first edge after the pulse comes late against the undisturbed ring."""
    if late not in (0, 1) or chop not in (0, 1):
        raise ValueError(f"late and chop must be 0 or 1, got {late!r} and {chop!r}")
    return int(late) ^ int(chop)


# ------------------------------------------------------------------------------
# transfer and turn on ideal clocks
# ------------------------------------------------------------------------------
def line_null(shifts, helds, minimum=2):
    """Slope of a straight line through the held voltages against shift, and
    the shift at which it crosses zero."""
    shifts = _series(shifts, "shifts", minimum)
    helds = _series(helds, "helds", minimum)
    if helds.size != shifts.size:
        raise ValueError(f"{shifts.size} shifts and {helds.size} held voltages")
    if np.ptp(shifts) == 0:
        raise ValueError("the shifts must not all be equal")
    slope, offset = np.polyfit(shifts, helds, 1)
    if not slope > 0:
        raise ValueError(f"the held voltage must rise with the shift, slope {slope!r}")
    return float(slope), float(-offset / slope)


def turn(shifts, decisions):
    """Shift at which the decisions turn from early (0) to late (1), midway
    between the largest early shift and the smallest late one.

    Where every decision is alike the turn lies beyond the readings, and the
    outermost shift is returned with clipped set. Decisions that do not order
    with shift (a late one below an early one) are refused.
    """
    shifts = _series(shifts, "shifts", 1)
    decisions = np.asarray(decisions)
    if decisions.shape != shifts.shape:
        raise ValueError(f"{shifts.size} shifts and {decisions.size} decisions")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    early, late = shifts[decisions == 0], shifts[decisions == 1]
    if late.size == 0:
        return Turn(float(early.max()), True)
    if early.size == 0:
        return Turn(float(late.min()), True)
    if early.max() >= late.min():
        raise ValueError(f"a late decision at {late.min():.6g} lies below an early one "
                         f"at {early.max():.6g}")
    return Turn(float(0.5 * (early.max() + late.min())), False)
