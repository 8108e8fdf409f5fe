# ------------------------------------------------------------------------------
# stepcheck.py  phase-step response of the model and the transistors
# ------------------------------------------------------------------------------
"""Delay of the ring against the undisturbed reference, read at every
injection pulse after a reference phase step.

The delay is the step moved into the pulse less the change of psi, the ring
phase at the pulse after the preceding s2p - s2n crossing. It is zero until
the first moved pulse kicks the ring and reaches the step once the loop has
followed. vctrl is compared by its mean over each cycle from one pulse to the
next, which takes out the ripple at the reference and ring frequencies.
"""
from collections import namedtuple

import numpy as np

from model import loopcheck, measure

MIN_CYCLES = 30

Response = namedtuple("Response", "delay vctrl delay_scatter vctrl_scatter")
Response.__doc__ = ("Ring delay (s) and vctrl change (V) from the first moved pulse on, "
                    "and the largest of each before the step.")


def wrap(turns):
    return (np.asarray(turns, float) + 0.5) % 1.0 - 0.5


# ------------------------------------------------------------------------------
# reference source with the step
# ------------------------------------------------------------------------------
def reference_knots(start, period, stop, step_time, step, vpp, edge):
    """Knots of a pulse train whose rising ramps begin at start + k period,
    each moved by step once it begins at or after step_time.

    Before the step the train is the one of a PULSE source with period/2 - edge
    of flat top, started high when its first ramp is more than half a period
    away.
    """
    if not 0 < edge < abs(period) / 2 - abs(step):
        raise ValueError(f"edge {edge!r} and step {step!r} do not fit in half a period")
    first = start % period - period
    times, levels = [], []
    for index in range(int(np.ceil((stop - first) / period)) + 1):
        rise = first + index * period
        if rise >= step_time:
            rise += step
        times += [rise, rise + edge, rise + period / 2, rise + period / 2 + edge]
        levels += [0.0, vpp, vpp, 0.0]
    times, levels = np.array(times), np.array(levels)
    measure._rising(times, "source knots")
    level = float(np.interp(0.0, times, levels))
    keep = times > 0
    return np.concatenate([[0.0], times[keep]]), np.concatenate([[level], levels[keep]])


def pwl_source(name, positive, negative, times, levels, per_line=4):
    pairs = [f"{time:.12g} {level:.6g}" for time, level in zip(times, levels)]
    lines = [f"{name} {positive} {negative} pwl("]
    lines += ["+ " + " ".join(pairs[index:index + per_line])
              for index in range(0, len(pairs), per_line)]
    lines[-1] += ")"
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# responses
# ------------------------------------------------------------------------------
def measured(pulses, ring_edges, t, vctrl, step_time, step, t0, tref, before, after):
    """Response of a transistor run from its pulse centres, s2p - s2n rising
    crossings and vctrl.

    The baseline is the mean over the before pulses ahead of the step, and the
    vctrl baseline the mean of the cycles between them. The cycle that ends on
    the first moved pulse is left out of both.
    """
    pulses = measure._rising(pulses, "pulses", minimum=2)
    ring = measure._rising(ring_edges, "ring_edges", minimum=2)
    if before < 3 or after < 1:
        raise ValueError(f"{before} pulses before and {after} after the step are too few")
    early = pulses[pulses < step_time]
    late = pulses[pulses >= step_time]
    if early.size < before:
        raise ValueError(f"{early.size} pulses before the step, {before} needed")
    if late.size < after + 1:
        raise ValueError(f"{late.size} pulses after the step, {after + 1} needed")
    used = np.concatenate([early[-before:], late[:after + 1]])

    # a lost or extra pulse shows in the spacing
    expected = np.full(used.size - 1, float(tref))
    expected[before - 1] += step
    spacing = np.diff(used)
    if np.any(np.abs(spacing - expected) > 0.1 * tref):
        index = int(np.flatnonzero(np.abs(spacing - expected) > 0.1 * tref)[0])
        raise ValueError(f"pulse spacing {spacing[index]:.4g} s at {used[index]:.6g} s, "
                         f"{expected[index]:.4g} s expected")

    phases = loopcheck.pulse_phases(used, ring, t0)
    base = phases[0] + np.mean(wrap(phases[:before] - phases[0]))
    moved = np.where(np.arange(used.size) >= before, step, 0.0)
    delay = moved - wrap(phases - base) * t0

    means = np.array([loopcheck.average(t, vctrl, low, high)
                      for low, high in zip(used[:-1], used[1:])])
    level = means[:before - 1].mean()
    change = means - level

    return Response(delay[before:before + after], change[before:before + after],
                    float(np.max(np.abs(delay[:before]))),
                    float(np.max(np.abs(change[:before - 1]))))


def modelled(psi, vctrl, psi_locked, vctrl_locked, step, t0):
    """Response of the model from Loop.step_trace and its locked state."""
    psi = measure._series(psi, "psi")
    vctrl = measure._series(vctrl, "vctrl", minimum=psi.size)
    return Response(step - (psi - psi_locked) * t0, vctrl - vctrl_locked, 0.0, 0.0)


def error_pct(measured_values, modelled_values, scale):
    """Largest difference of two responses over the compared cycles, in % of scale."""
    found = measure._series(measured_values, "measured response", minimum=MIN_CYCLES)
    model = measure._series(modelled_values, "modelled response", minimum=MIN_CYCLES)
    if found.size != model.size:
        raise ValueError(f"measured response holds {found.size} cycles and the model {model.size}")
    if not np.isfinite(scale) or scale == 0:
        raise ValueError(f"scale {scale!r} is not a finite, non-zero value")
    return float(100 * np.max(np.abs(found - model)) / abs(scale))


def excursion(values):
    """The largest change of a response, either sign."""
    values = measure._series(values, "response")
    return float(values[np.argmax(np.abs(values))])


def drift(values, cycles=10):
    """Slope of a response over its last cycles, per cycle, by a straight-line fit."""
    values = measure._series(values, "response", minimum=max(cycles, 2))
    return float(np.polyfit(np.arange(cycles), values[-cycles:], 1)[0])
