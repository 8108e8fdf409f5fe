# ------------------------------------------------------------------------------
# settling_run.py  the behavioural ring and dividers of the settling run
# ------------------------------------------------------------------------------
"""Parameters, phase response table and presets of osc_model.

The settling run closes the loop around the transistor reference path,
detector, amplifier, filter and DAC with the ring and dividers of the fitted
model (spice/osc_model.spice). Its ring phase is theta = fnom t + phi, in ring
cycles, with theta = 0 on a rising crossing of s2p - s2n. The timing that the
model leaves out is read from transistor runs at the same corner: the pulse's
width and centre and pdref's edge against the reference source, from the
reference run, and the output buffers' and divider's delay after the s2
crossing, from the capture run.
"""
from dataclasses import dataclass

import numpy as np

from model import measure

TRACK = 20e-12
TILES = range(-2, 4)


@dataclass
class Timing:
    """Delays of one corner's transistor cells, s.

    pulse: centre of the injection pulse after the source's rising edge starts.
    pdref: pdref's rising crossing after the same instant.
    width: the pulse's width at half swing.
    buffer: clk0's rising crossing after the s2 rising crossing.
    divider: div8's rising crossing after the s2 rising crossing that clocks
    it, less whole ring cycles (the divider state takes them up).
    """
    pulse: float
    pdref: float
    width: float
    buffer: float
    divider: float


def folded_mean(times, period):
    """Mean of times folded into one period, taken round the circle so that
    values on both sides of the period's end average to the end, not its
    middle."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times, float) / period)))
    return float(angle / (2 * np.pi) * period % period)


def modulo_delay(later, earlier, period):
    """Mean delay of each later edge after the latest earlier edge before it,
    folded into one period; later edges before the first earlier one are
    dropped."""
    later, earlier = np.asarray(later, float), np.asarray(earlier, float)
    later = later[later > earlier[0]] if earlier.size else later
    if not later.size or not earlier.size:
        raise ValueError("no edge pair to read a delay from")
    index = np.searchsorted(earlier, later, side="right") - 1
    return folded_mean(later - earlier[index], period)


def source_delays(time, inj, pdref, vdd, start, tref):
    """The pulse's centre and width and pdref's edge, against the source edges
    that start at start + m tref."""
    rise = measure.crossings(time, inj, vdd / 2, "rise")
    fall = measure.crossings(time, inj, vdd / 2, "fall")
    if rise.size < 1 or fall.size < 1:
        raise ValueError("no whole injection pulse to read")
    fall = fall[fall > rise[0]]
    count = min(rise.size, fall.size)
    if count < 1:
        raise ValueError("no whole injection pulse to read")
    centres = 0.5 * (rise[:count] + fall[:count])
    widths = fall[:count] - rise[:count]
    edges = measure.crossings(time, pdref, vdd / 2, "rise")
    if edges.size < 1:
        raise ValueError("no pdref edge to read")
    return (folded_mean(centres - start, tref), folded_mean(edges - start, tref),
            float(np.mean(widths)))


def advance_function(phases, advances, period=0.5, tiles=TILES):
    """The phase response as the deck's .func osc_advance(psi), tabled over
    several periods so that the pulse's phase needs no folding."""
    phases = np.asarray(phases, float) % period
    order = np.argsort(phases)
    phases, advances = phases[order], np.asarray(advances, float)[order]
    points = [(phase + tile * period, advance) for tile in tiles
              for phase, advance in zip(phases, advances)]
    words = [f"{phase:.7g}, {advance:.7g}" for phase, advance in points]
    lines = [".func osc_advance(x) {pwl(x,"]
    for index in range(0, len(words), 6):
        chunk = ", ".join(words[index:index + 6])
        last = index + 6 >= len(words)
        lines.append(f"+ {chunk}{')}' if last else ','}")
    return lines


def divider_angle(count, psi, timing, fnom):
    """div8's lag behind pdref at the detector (degrees, 0 to 360) with the
    pulse centre at ring phase psi and div8 on ring cycle count of eight."""
    cycles = count - psi + fnom * (timing.pulse - timing.pdref + timing.divider)
    return 45.0 * (cycles % 8.0)


def divider_state(psi, target, timing, fnom):
    """Divider count and half-cycle flip (0 or 0.5) whose lag lies nearest
    target degrees, and the error that remains."""
    best = None
    for half in (0.0, 0.5):
        for count in range(8):
            error = (divider_angle(count, psi + half, timing, fnom) - target + 180) % 360 - 180
            if best is None or abs(error) < abs(best[2]):
                best = (count, half, error)
    return best


def phase_preset(psi, start, timing, fnom, tref, track=TRACK):
    """phi, and the tracked sine and cosine, at time zero for a first pulse
    centre at ring phase psi, with the reference's first edge at start."""
    centre = start % tref + timing.pulse
    phi = (psi - fnom * centre + 0.5) % 1.0 - 0.5
    lag = np.arctan(2 * np.pi * fnom * track)
    gain = 1 / np.hypot(1.0, 2 * np.pi * fnom * track)
    angle = 2 * np.pi * phi - lag
    return {"phi": float(phi), "hs": float(gain * np.sin(angle)),
            "hc": float(gain * np.cos(angle))}


def osc_parameters(ring, fnom, timing, count):
    """Instance parameters of the settling core for a fitted ring."""
    return {"fnom": fnom, "fring": ring.frequency, "vring": ring.vctrl, "kvco": ring.kvco,
            "kvdd": ring.kvdd, "vddring": ring.vdd, "width": timing.width,
            "tdiv": timing.divider, "kdiv": count, "tob": timing.buffer}
