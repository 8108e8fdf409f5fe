# ------------------------------------------------------------------------------
# prc.py  injection phase response of the transistor ring
# ------------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model import rawfile
from model.measure import crossings
from model.ngspice import SimulationError, run
from model.ring_tune import (LOOP_STEP, bias_lines, ring_include, ring_lines,
                             rising_crossings)

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

RATIO = 8

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
SETTLE_TIME    = 30e-9      # coarse-step lead-in with the pulse off
SETTLE_FACTOR  = 4          # coarse step as a multiple of the loop step
REFERENCE_IDLE = 25e-9      # reference period while the pulse is off
DUTY           = 0.5
PREVIEW_PULSES = 16
PREVIEW_GAP    = 8e-9       # least time between preview pulses
PREVIEW_SPREAD = 4e-9       # seeded random part of that time
PREVIEW_SEED   = 1
WARM_CYCLES    = 20         # loop-step run ahead of the measured pulses
FREE_CYCLES    = 6          # free-running cycles ahead of the first pulse of a run
PULSES         = 12
DISTINCT       = 10         # distinct phases a sweep must reach
SPACING_MIN    = 8          # ring cycles between pulses, at least
USABLE         = 3.0        # ring cycles of each segment past the skip
SKIP           = 1.5        # ring cycles after a pulse centre left out of the fit
SKIP_TIME      = 12e-9      # and at least this long, for the ring bias to recover
CHECK_FROM     = 5          # slow-way window, ring cycles after the pulse
CHECK_TO       = 25
SOURCE_OHM     = 50
EDGE           = 200e-12
LEAD           = 200e-12    # idle reference edge that starts every sweep run
MIN_PHASES     = 8          # distinct folded phases that hold() accepts
HALF           = 0.5        # period of the response, in ring periods
MERGE          = 0.002      # folded phases closer than this share of T0 are averaged
GRID           = 4000       # points of the interpolated response over HALF
SLOPE_POINTS   = 5          # measured points in the local fit for beta

# placement of the measured pulses, in T0
PEAK_OFFSETS   = (-0.035, 0.0, 0.035)     # about the rough peak, first run
ZERO_OFFSETS   = (-0.02, 0.0, 0.02)       # about the rough zero, first run
PAIR_SPAN      = (0.004, 0.01)            # half-width of the pair about the zero, limits
CREST_OFFSETS  = (-0.008, 0.008)          # about the peak found in the first run
TROUGH_OFFSETS = (-0.0125, 0.0125)        # about the rough trough, second run
APART          = 0.006      # least distance of a second-run target from a first-run point
ZERO_GAP       = 0.03       # widest measured step across the stable zero
PERIOD_SPREAD  = 1e-4       # largest relative difference of the runs' periods


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def highs(edges, stop):
    """High time of each reference edge that keeps the source 50% high up to the next edge.

    refbuf is AC coupled, and the delay from the reference to the pulse follows
    the source's mean, so every interval of the source, from one edge to the
    next or to the end of the run, holds the same mean.
    """
    times = np.append(np.asarray(edges, dtype=float), stop)
    if np.any(np.diff(times) <= 2 * EDGE / DUTY):
        raise ValueError("reference edges closer than their own ramps")
    return DUTY * np.diff(times) - EDGE


def reference_points(edges, high_time, vdd, stop):
    """Source corners of a 0 to vdd square with one rising edge at each time."""
    highs = np.broadcast_to(high_time, (len(edges),))
    points = [(0.0, 0.0)]
    for edge, high in zip(edges, highs):
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                   (edge + EDGE / 2 + high, vdd), (edge + 1.5 * EDGE + high, 0.0)]
    points.append((max(stop, points[-1][0] + EDGE), 0.0))
    return points


def enable_points(enable_at, vdd, stop):
    """Input of the inj_en inverter: high holds the pulse off."""
    if enable_at is None:
        return [(0.0, vdd), (stop, vdd)]
    if enable_at <= 0.0:
        return [(0.0, 0.0), (stop, 0.0)]
    return [(0.0, vdd), (enable_at, vdd), (enable_at + 100e-12, 0.0), (stop, 0.0)]


def deck(header, netlist, code, vctrl, vdd, name, step, stop, edges, high_time,
         enable_at=0.0, initial=None, saved="v(s2p) v(s2n) v(inj)", snapshot=False):
    lines = [
        f"* phase response run {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        ring_include(netlist),
        "",
        "* supplies",
        f"vsupply  vdd     0  {vdd}",
        f"vbuffer  vddbuf  0  {vdd}",
        f"vbias    vddbias 0  {vdd}",
        f"vrefpath vddref  0  {vdd}",
        "",
        *bias_lines(),
        "",
        "* control and band bits through 1 kohm",
        f"vcontrol vctrl_src 0 {vctrl:.6f}",
        "rcontrol vctrl_src vctrl 1k",
    ]
    for bit in range(6):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"vbit{bit}    b{bit}_src 0 {level}")
        lines.append(f"rbit{bit}    b{bit}_src b{bit} 1k")

    lines += [
        "",
        "* reference from a 50 ohm generator through the reference buffer",
        f"vgen     gen 0 pwl({_pwl(reference_points(edges, high_time, vdd, stop))})",
        f"rgen     gen ref_in {SOURCE_OHM}",
        "xrefbuf  vddref 0 ref_in refclk refbuf",
        "xpdref   vddref 0 refclk pdref pdref_b pdref",
        "cpdref   pdref   0 5f",
        "cpdrefb  pdref_b 0 5f",
        "xlogic   refclk 0 0 vddref vddref refclk_logic sky130_fd_sc_hd__inv_1",
        "",
        "* inj_en from a logic cell, pulse generator on the stage-1 switch gate",
        f"venable  inj_en_b 0 pwl({_pwl(enable_points(enable_at, vdd, stop))})",
        "xenable  inj_en_b 0 0 vddref vddref inj_en sky130_fd_sc_hd__inv_1",
        "xpulse   vddref 0 refclk inj_en inj pulsegen",
        "",
    ]
    lines += ring_lines()

    lines += ["", "* initial state"]
    if initial is None:
        lines.append(f".ic v(s1p)=1.0 v(s1n)=0.8 v(xpdref.vservo)={vdd / 2:.4f}")
    else:
        items = [f"v({node})={value:.9g}" for node, value in initial.items()]
        lines += [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]

    lines += [
        "",
        ".options method=trap klu",
        f".tran {step:.4g} {stop:.9g} 0 {step:.4g}",
        ".control",
        "save all" if snapshot else f"save {saved}",
        "run",
        "set filetype=binary",
        f"write {name}.raw {saved}",
    ]
    if snapshot:
        lines.append(f"write {name}_state.raw all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# State handover
# ------------------------------------------------------------------------------
# Nodes set by sources are left out, because KLU cannot put an initial
# condition on a node that has no conductance of its own (vddbias).
SOURCE_NODES = {"vdd", "vddbuf", "vddbias", "vddref", "vctrl_src", "gen", "inj_en_b"} | \
    {f"b{bit}_src" for bit in range(6)}


def snapshot(path):
    """Every node voltage at the end of a run, as .ic entries; the file is removed."""
    plot = rawfile.last(path)
    state = {}
    for vector in plot.names[1:]:
        if vector.startswith("v(") and vector.endswith(")") and "#" not in vector:
            if vector[2:-1] not in SOURCE_NODES:
                state[vector[2:-1]] = float(plot[vector][-1])
    if "s1p" not in state:
        raise SimulationError(f"{path}: holds no ring state")
    Path(path).unlink()
    return state


def _ring(plot, start=0.0):
    """Rising s2p - s2n crossings after start."""
    edges = rising_crossings(plot.time, plot["v(s2p)"] - plot["v(s2n)"])
    return edges[edges > start]


# ------------------------------------------------------------------------------
# Phase response of one run
# ------------------------------------------------------------------------------
def gate_pulses(time, gate, vdd):
    """Rising and falling half-supply crossings of each switch gate pulse."""
    rises = crossings(time, gate, vdd / 2, "rise")
    falls = crossings(time, gate, vdd / 2, "fall")
    if rises.size == 0:
        raise SimulationError("the switch gate never crossed half supply")
    last = np.searchsorted(falls, rises)
    if last[-1] >= falls.size:
        raise SimulationError("the last switch gate pulse does not end inside the run")
    ends = falls[last]
    if np.any(ends[:-1] > rises[1:]):
        raise SimulationError("switch gate pulses overlap")
    return rises, ends


def response(time, difference, gate, vdd, skip=SKIP, skip_time=SKIP_TIME):
    """Free-running period, phase and advance of every pulse in one run.

    Every rising crossing n of s2p - s2n is fitted as
        t(n) = a + T0 n + d u(n)^2 - sum of g(k) over the pulses before it
    with u running from -1 to 1 over the run, so that a slow drift of the
    free-running period is taken apart from the steps g(k). Crossings from
    the rising gate edge of a pulse to skip cycles or skip_time after its
    centre, whichever is longer, are left out. The phase of pulse k is its centre after the preceding crossing of
    the undisturbed fit, as a fraction of that cycle.
    """
    edges = crossings(time, difference, 0.0, "rise")
    rises, falls = gate_pulses(time, gate, vdd)
    centres = 0.5 * (rises + falls)

    free = edges[edges < rises[0]]
    if free.size < 4:
        raise SimulationError(f"only {free.size} free-running crossings before the first pulse")
    estimate = float(np.median(np.diff(free)))
    steps = np.diff(edges)
    if np.any((steps < 0.5 * estimate) | (steps > 1.5 * estimate)):
        raise SimulationError("a ring crossing was lost or doubled")

    # segments between pulses
    segment = np.searchsorted(centres, edges)
    after = np.full(edges.size, -np.inf)
    after[segment > 0] = centres[segment[segment > 0] - 1] + max(skip * estimate, skip_time)
    before = np.append(rises, np.inf)[segment]
    used = (edges > after) & (edges < before)
    counts = np.bincount(segment[used], minlength=centres.size + 1)
    if np.any(counts < 3):
        short = int(np.flatnonzero(counts < 3)[0])
        raise SimulationError(f"segment {short} holds {counts[short]} usable crossings, 3 needed")

    # joint fit
    index = np.arange(edges.size, dtype=float)
    middle, half = 0.5 * (index[0] + index[-1]), 0.5 * (index[-1] - index[0])
    u = (index - middle) / half
    steps_after = -(segment[:, None] > np.arange(centres.size)[None, :]).astype(float)
    design = np.column_stack([np.ones_like(index), index - middle, u ** 2, steps_after])
    solution, *_ = np.linalg.lstsq(design[used], edges[used], rcond=None)
    a, period, d = solution[:3]
    advances = solution[3:]
    residual = edges[used] - design[used] @ solution

    # pulse phases on the undisturbed crossings
    undisturbed = a + period * (index - middle) + d * u ** 2
    phases = np.empty(centres.size)
    for k, centre in enumerate(centres):
        shifted = undisturbed - advances[:k].sum()
        n = np.searchsorted(shifted, centre) - 1
        if n < 0 or n + 1 >= shifted.size:
            raise SimulationError(f"pulse {k} lies outside the ring crossings")
        phases[k] = (centre - shifted[n]) / (shifted[n + 1] - shifted[n])

    return {
        "period": period,
        "phases": phases,
        "advances": advances,
        "centres": centres,
        "widths": falls - rises,
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
        "residual_max": float(np.max(np.abs(residual))),
        "drift": 4.0 * d / half / period,
    }


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------
def preview(header, netlist, folder, code, vctrl, vdd, step, name):
    """Settled state and a rough phase response, both at the coarse step.

    The preview pulses come at seeded random intervals far longer than a ring
    period, so that their phases are spread at random whatever the period,
    and the pulse train cannot lock the ring. The run ends SKIP_TIME or more
    after its last pulse, so that a run from its state starts on a recovered
    ring.
    """
    folder = Path(folder)
    idle = list(REFERENCE_IDLE * np.arange(0.5, SETTLE_TIME / REFERENCE_IDLE))
    random = np.random.default_rng(PREVIEW_SEED).random(PREVIEW_PULSES + 1)
    gaps = PREVIEW_GAP + PREVIEW_SPREAD * random
    pulses = list(idle[-1] + REFERENCE_IDLE + np.concatenate(([0.0], np.cumsum(gaps[:-2]))))
    stop = pulses[-1] + max(gaps[-1], SKIP_TIME)
    text = deck(header, netlist, code, vctrl, vdd, f"{name}_preview", SETTLE_FACTOR * step,
                stop, idle + pulses, high_time=highs(idle + pulses, stop),
                enable_at=idle[-1] + 0.75 * REFERENCE_IDLE,
                snapshot=True)
    _, cpu = run(text, f"{name}_preview", folder)
    state = snapshot(folder / f"{name}_preview_state.raw")

    plot = rawfile.last(folder / f"{name}_preview.raw")
    window = plot.time >= idle[-1] + 0.55 * REFERENCE_IDLE
    result = response(plot.time[window], (plot["v(s2p)"] - plot["v(s2n)"])[window],
                      plot["v(inj)"][window], vdd, skip_time=0.0)
    if result["centres"].size != PREVIEW_PULSES:
        raise SimulationError(f"{result['centres'].size} preview pulses seen, "
                              f"{PREVIEW_PULSES} applied")
    result["delay"] = float(np.median(result["centres"] - np.array(pulses)))
    result["last"] = float(_ring(plot)[-1] - stop)
    return state, result, cpu


def warm(header, netlist, folder, code, vctrl, vdd, step, state, name, period):
    """Free-running state and period at the loop step, with the pulse off.

    period, from the preview, sizes the run.
    """
    folder = Path(folder)
    stop = WARM_CYCLES * period
    idle = list(REFERENCE_IDLE * np.arange(0.1, stop / REFERENCE_IDLE))
    text = deck(header, netlist, code, vctrl, vdd, f"{name}_warm", step, stop, idle,
                high_time=highs(idle, stop), enable_at=None, initial=state, snapshot=True)
    _, cpu = run(text, f"{name}_warm", folder)
    state = snapshot(folder / f"{name}_warm_state.raw")
    edges = _ring(rawfile.last(folder / f"{name}_warm.raw"), stop / 2)
    if edges.size < 8:
        raise SimulationError(f"only {edges.size} ring periods in the second half of the warm run")
    period = float(np.polyfit(np.arange(edges.size), edges, 1)[0])
    return state, period, edges[-1] - stop, cpu


# ------------------------------------------------------------------------------
# Placement of the measured pulses
# ------------------------------------------------------------------------------
def landmarks(rough):
    """Peak, stable zero and trough of rough, in T0 on the stable side.

    The stable side runs from the peak forward to the trough, so the zero
    and the trough come later in phase than the peak (unwrapped).
    """
    grid = np.linspace(0.0, HALF, GRID, endpoint=False)
    values = rough(grid)
    peak, trough = grid[np.argmax(values)], grid[np.argmin(values)]
    if values.max() <= 0.0 or values.min() >= 0.0:
        raise SimulationError("the rough phase response does not change sign")
    if trough < peak:
        trough += HALF
    side = np.linspace(peak, trough, GRID)
    falling = np.flatnonzero(rough(np.mod(side, HALF)) <= 0.0)
    zero = float(side[falling[0]])
    return float(peak), zero, float(trough)


def spread(fixed, extra, begin, end):
    """extra phases put one by one into the widest gap of fixed between begin and end."""
    points = sorted(fixed)
    added = []
    for _ in range(extra):
        inside = [begin] + [x for x in points if begin < x < end] + [end]
        widths = np.diff(inside)
        widest = int(np.argmax(widths))
        added.append(inside[widest] + widths[widest] / 2)
        points = sorted(points + added[-1:])
    return added


def first_targets(rough):
    """Phases of the first run, about the rough peak and then the rough zero."""
    top, zero, _ = landmarks(rough)
    return [top + offset for offset in PEAK_OFFSETS] + [zero + offset for offset in ZERO_OFFSETS]


def second_targets(rough, phases, advances, pulses=PULSES):
    """Phases of the second run, from the points of the first run in its order.

    A pair about the refined peak, a close pair about the measured zero, two in
    the rough trough, and the pulses left over in the widest gaps between the
    pair and the trough. A peak target that falls on a point of the first run
    is moved off it.
    """
    fixed = len(PEAK_OFFSETS) + len(ZERO_OFFSETS) + len(CREST_OFFSETS) + 2 + len(TROUGH_OFFSETS)
    if pulses < fixed:
        raise ValueError(f"a sweep of {pulses} pulses is too short, {fixed} needed")
    _, rough_zero, bottom = landmarks(rough)
    phases = np.asarray(phases, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if phases.size != len(PEAK_OFFSETS) + len(ZERO_OFFSETS) or advances.size != phases.size:
        raise SimulationError(f"the first run gave {phases.size} phases and {advances.size} "
                              f"advances, {len(PEAK_OFFSETS) + len(ZERO_OFFSETS)} planned")
    split = len(PEAK_OFFSETS)
    zero = crossing(phases[split:], advances[split:], rough_zero)
    summit = peak(phases[:split], advances[:split])
    while summit > zero:
        summit -= HALF
    while summit < zero - HALF:
        summit += HALF
    pair = straddle(zero, phases[split:])
    while bottom < zero:
        bottom += HALF
    trough = [bottom + offset for offset in TROUGH_OFFSETS]
    measured = list(zero + np.mod(phases - zero + HALF / 2, HALF) - HALF / 2)
    fill = spread(pair + trough + measured, pulses - fixed, pair[-1], trough[0])
    crest = [summit + offset for offset in CREST_OFFSETS]
    return [apart(target, phases) for target in crest] + pair + sorted(fill) + trough


def straddle(zero, phases):
    """Pair about zero, each halfway to the nearest of phases on its side.

    The half-widths are held within PAIR_SPAN, so the pair stays short where
    phases hold no point near the zero and clear of them where they do.
    """
    offsets = np.mod(np.asarray(phases, dtype=float) - zero + HALF / 2, HALF) - HALF / 2
    low, high = PAIR_SPAN
    before = offsets[offsets < 0.0]
    after = offsets[offsets > 0.0]
    left = np.clip(-before.max() / 2, low, high) if before.size else high
    right = np.clip(after.min() / 2, low, high) if after.size else high
    return [zero - left, zero + right]


def apart(target, phases, distance=APART):
    """target moved away from the nearest of phases to at least distance."""
    offsets = np.mod(target - np.asarray(phases, dtype=float) + HALF / 2, HALF) - HALF / 2
    nearest = offsets[np.argmin(np.abs(offsets))]
    if abs(nearest) >= distance:
        return target
    return target - nearest + (distance if nearest >= 0.0 else -distance)


def crossing(phases, advances, guess):
    """Falling zero of a straight line through the points about guess, in T0."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 2:
        raise SimulationError(f"{phases.size} points about the zero, 2 needed")
    offsets = np.mod(phases - guess + HALF / 2, HALF) - HALF / 2
    slope, intercept = np.polyfit(offsets, advances, 1)
    if slope >= 0.0:
        raise SimulationError("the points about the zero do not fall with the phase")
    return float(guess - intercept / slope)


def peak(phases, advances):
    """Phase of the largest advance from a parabola through the measured points.

    The parabola runs through the largest point and its two neighbours in
    phase. Its vertex is taken at most the mean spacing of the points beyond
    them, and a parabola that opens upward gives the largest point moved
    outward by that spacing.
    """
    phases = np.asarray(phases, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if phases.size < 3 or phases.size != advances.size:
        raise SimulationError(f"{phases.size} points about the peak, 3 needed")
    unwrapped = phases[0] + np.mod(phases - phases[0] + HALF / 2, HALF) - HALF / 2
    order = np.argsort(unwrapped)
    unwrapped, advances = unwrapped[order], advances[order]
    spacing = np.ptp(unwrapped) / (unwrapped.size - 1)
    best = int(np.argmax(advances))
    middle = int(np.clip(best, 1, unwrapped.size - 2))
    near = slice(middle - 1, middle + 2)
    curvature, slope, _ = np.polyfit(unwrapped[near], advances[near], 2)
    if curvature < 0.0:
        vertex = -slope / (2.0 * curvature)
        return float(np.mod(np.clip(vertex, unwrapped.min() - spacing,
                                    unwrapped.max() + spacing), HALF))
    outward = 1.0 if unwrapped[best] >= np.median(unwrapped) else -1.0
    return float(np.mod(unwrapped[best] + outward * spacing, HALF))


def plan(period, last, predicted, delay, targets, cycles, free=FREE_CYCLES):
    """Reference edges that put the pulses at the target phases, and the stop.

    Each gap is cycles ring periods plus the step to the next target, less
    the advance that predicted (s, of the folded phase) gives for the pulse
    before it. last is the time of the latest rising crossing before the run,
    and delay the time from a reference edge to its pulse centre, one for
    every pulse or one for all.
    """
    targets = np.mod(np.asarray(targets, dtype=float), HALF)
    delay = np.broadcast_to(np.asarray(delay, dtype=float), targets.shape)
    centre = last + (free + targets[0]) * period
    edges = [centre - delay[0]]
    for index in range(1, targets.size):
        previous, target = targets[index - 1], targets[index]
        centre += (cycles + np.mod(target - previous, HALF)) * period - predicted(previous)
        edges.append(centre - delay[index])
    return edges, edges[-1] + cycles * period


def delays(measured, count):
    """Reference-to-pulse delays of the next count pulses, on from the measured ones.

    The delay drifts while refbuf's coupling settles, by about 1 to 3 ps a
    pulse, so it is carried on in a straight line through the last three.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.size < 3:
        raise SimulationError(f"{measured.size} pulse delays measured, 3 needed")
    rate = (measured[-1] - measured[-3]) / 2
    return measured[-1] + rate * np.arange(1, count + 1)


def zero_gap(phases, advances):
    """Measured step in phase across the falling zero of largest slope."""
    x, y = table(phases, advances)
    following = np.roll(y, -1)
    steps = np.mod(np.roll(x, -1) - x, HALF)
    falling = np.flatnonzero((y > 0.0) & (following <= 0.0))
    if falling.size == 0:
        raise SimulationError("the measured phase response has no falling zero")
    slopes = (y[falling] - following[falling]) / steps[falling]
    return float(steps[falling[np.argmax(slopes)]])


def sweep_run(header, netlist, folder, code, vctrl, vdd, step, name, state, edges, stop,
              cycles, period, snapshot_state):
    """One loop-step run of the planned pulses, read as a phase response.

    The run starts with a reference edge at LEAD with the pulse held off, so
    that the reference runs on from the run before without a long low.
    """
    folder = Path(folder)
    reference = [LEAD] + list(edges)
    text = deck(header, netlist, code, vctrl, vdd, name, step, stop, reference,
                high_time=highs(reference, stop), enable_at=enabled(edges[0]), initial=state,
                snapshot=snapshot_state)
    _, cpu = run(text, name, folder)
    after = snapshot(folder / f"{name}_state.raw") if snapshot_state else None
    plot = rawfile.last(folder / f"{name}.raw")
    result = response(plot.time, plot["v(s2p)"] - plot["v(s2n)"], plot["v(inj)"], vdd)
    if result["centres"].size != len(edges):
        raise SimulationError(f"{name}: {result['centres'].size} pulses seen, "
                              f"{len(edges)} applied")
    result.update(cpu=cpu, state=after, last=float(_ring(plot)[-1] - plot.time[-1]),
                  delays=result["centres"] - np.array(edges))
    return result


def enabled(first):
    """Time that the pulse is let through, between the lead edge and the first pulse."""
    return LEAD + 0.75 * (first - LEAD)


def measure(header, netlist, folder, code, vctrl, vdd, step=LOOP_STEP, pulses=PULSES,
            name=None, distinct=DISTINCT, period=None):
    """Phase response of the ring at one band code and vctrl.

    Returns the free-running period (s), the phase of every pulse (fraction
    of the period after the preceding s2p - s2n rising crossing), its advance
    (s, positive when later crossings come earlier), the pulse widths at the
    switch gate (s) and the CPU time (s) of the runs.

    The pulses are placed on the stable side of the rough response from the
    preview, in two loop-step runs. The second run is planned from the end of
    the first, with the rough response corrected by its error there. period,
    the free-running period at the loop step where it is known (the tuning
    point's), places the first run straight from the preview's state in
    place of a warm run.
    """
    folder = Path(folder)
    name = name or f"prc{code}"
    state, rough, cpu = preview(header, netlist, folder, code, vctrl, vdd, step, name)
    if period is None:
        start, period, last, spent = warm(header, netlist, folder, code, vctrl, vdd, step,
                                          state, name, rough["period"])
        cpu += spent
    else:
        start, last = state, rough["last"]

    shape = curve(rough["phases"], rough["advances"])
    cycles = max(SPACING_MIN, int(np.ceil(max(SKIP_TIME / period, SKIP) + USABLE)))

    # about the rough peak and zero
    edges, stop = plan(period, last, lambda phase: shape(np.mod(phase, HALF)), rough["delay"],
                       first_targets(shape), cycles)
    first = sweep_run(header, netlist, folder, code, vctrl, vdd, step, name, start, edges, stop,
                      cycles, period, True)
    first["edges"] = edges

    # refined peak, a pair about the zero, trough and fill, with the rough
    # response corrected by its error at the first run's points
    order = np.argsort(np.mod(first["phases"], HALF))
    known = np.mod(first["phases"], HALF)[order]
    error = shape(known) - first["advances"][order]

    def predicted(phase):
        phase = np.mod(phase, HALF)
        return shape(phase) - np.interp(phase, known, error, period=HALF)

    targets = second_targets(shape, first["phases"], first["advances"], pulses)
    edges, stop = plan(first["period"], first["last"], predicted,
                       delays(first["delays"], len(targets)), targets, cycles)
    second = sweep_run(header, netlist, folder, code, vctrl, vdd, step, f"{name}_b",
                       first["state"], edges, stop, cycles, first["period"], False)
    result = combine((first, second), distinct)
    result.update(cpu=cpu + first["cpu"] + second["cpu"], cycles=cycles, edges=first["edges"],
                  centres=first["centres"], state=start, rough=rough, name=name)
    return result


def combine(runs, distinct=DISTINCT):
    """One phase response from the responses of several runs, after their checks."""
    if not runs:
        raise SimulationError("no sweep run to combine")
    periods = np.array([part["period"] for part in runs])
    if np.ptp(periods) > PERIOD_SPREAD * periods.mean():
        raise SimulationError(f"the sweep runs read periods {periods.min() * 1e12:.3f} to "
                              f"{periods.max() * 1e12:.3f} ps")
    phases = np.concatenate([part["phases"] for part in runs])
    advances = np.concatenate([part["advances"] for part in runs])
    x, _ = table(phases, advances)
    if x.size < distinct:
        raise SimulationError(f"the pulses fell on {x.size} distinct phases, "
                              f"{distinct} needed")
    across = zero_gap(phases, advances)
    if across > ZERO_GAP:
        raise SimulationError(f"the measured points step {across:.3f} T0 across the stable "
                              f"zero, {ZERO_GAP} at most")
    return {
        "period": float(periods.mean()),
        "phases": phases,
        "advances": advances,
        "widths": np.concatenate([part["widths"] for part in runs]),
        "residual_rms": max(part["residual_rms"] for part in runs),
        "residual_max": max(part["residual_max"] for part in runs),
        "drift": max((part["drift"] for part in runs), key=abs),
        "gap": float(np.max(np.diff(np.append(x, x[0] + HALF)))),
        "zero_gap": across,
    }


def check(header, netlist, folder, code, vctrl, vdd, result, step=LOOP_STEP):
    """Advance of the first measured pulse read the slow way.

    The run is repeated from the same state with that pulse alone and with the
    pulse held off, and the crossings CHECK_FROM to CHECK_TO cycles after the
    pulse are compared.
    """
    folder = Path(folder)
    period, edge = result["period"], result["edges"][0]
    stop = result["centres"][0] + (CHECK_TO + 2) * period
    plots = {}
    cpu = 0.0
    reference = [LEAD, edge]
    high = highs(reference, edge + result["cycles"] * period)
    for label, enable_at in (("one", enabled(edge)), ("none", None)):
        name = f"{result['name']}_{label}"
        text = deck(header, netlist, code, vctrl, vdd, name, step, stop, reference,
                    high_time=high, enable_at=enable_at, initial=result["state"])
        _, spent = run(text, name, folder)
        cpu += spent
        plots[label] = rawfile.last(folder / f"{name}.raw")

    pulsed, free = _ring(plots["one"]), _ring(plots["none"])
    rises, falls = gate_pulses(plots["one"].time, plots["one"]["v(inj)"], vdd)
    centre = 0.5 * (rises[0] + falls[0])
    count = min(pulsed.size, free.size)
    pulsed, free = pulsed[:count], free[:count]
    if np.any(np.abs(pulsed - free) > 0.5 * period):
        raise SimulationError("slow-way runs lost a crossing against each other")
    window = (free > centre + CHECK_FROM * period) & (free < centre + CHECK_TO * period)
    if np.count_nonzero(window) < CHECK_TO - CHECK_FROM - 1:
        raise SimulationError("slow-way runs too short for their window")
    before = free[free < centre][-1]
    return {
        "advance": float(np.mean(free[window] - pulsed[window])),
        "spread": float(np.ptp(free[window] - pulsed[window])),
        "phase": float((centre - before) / period),
        "fast_advance": float(result["advances"][0]),
        "fast_phase": float(result["phases"][0]),
        "cpu": cpu,
    }


# ------------------------------------------------------------------------------
# Lock of the per-cycle map
# ------------------------------------------------------------------------------
def table(phases, advances):
    """Phases folded onto half a ring period, sorted, with their advances."""
    if phases is None or advances is None:
        raise ValueError("phase response table is missing")
    phases = np.asarray(phases, dtype=float).ravel()
    advances = np.asarray(advances, dtype=float).ravel()
    if phases.size != advances.size:
        raise ValueError(f"{phases.size} phases against {advances.size} advances")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(advances))):
        raise ValueError("phase response table holds a value that is not finite")
    if phases.size < MIN_PHASES:
        raise ValueError(f"phase response table holds {phases.size} points, "
                         f"at least {MIN_PHASES} needed")

    folded = np.mod(phases, HALF)
    order = np.argsort(folded)
    x, y = folded[order], advances[order]

    # clusters of nearly equal phase, the wrap included, are averaged
    gaps = np.diff(np.append(x, x[0] + HALF))
    breaks = gaps >= MERGE
    if np.count_nonzero(breaks) < MIN_PHASES:
        raise ValueError(f"phase response table holds {max(np.count_nonzero(breaks), 1)} "
                         f"distinct phases, at least {MIN_PHASES} needed")
    first = (int(np.argmax(breaks)) + 1) % x.size
    x, y, breaks = np.roll(x, -first), np.roll(y, -first), np.roll(breaks, -first)
    x = np.where(x < x[0], x + HALF, x)
    cluster = np.concatenate(([0], np.cumsum(breaks[:-1])))
    counts = np.bincount(cluster)
    x = np.mod(np.bincount(cluster, weights=x) / counts, HALF)
    y = np.bincount(cluster, weights=y) / counts
    order = np.argsort(x)
    return x[order], y[order]


def curve(phases, advances):
    """The response as a periodic shape-preserving cubic of the folded phase."""
    x, y = table(phases, advances)
    return PchipInterpolator(np.concatenate((x - HALF, x, x + HALF)), np.tile(y, 3))


def hold(phases, advances, period, ratio=RATIO):
    """Hold range, beta and lock points of the injection.

    Each reference cycle the ring phase phi (seconds after a crossing) moves as
        phi(k+1) = phi(k) + N eps T0 + g(phi(k))
    where eps is the free-running frequency error (positive fast) and g the
    phase response, which repeats every half ring period. A steady eps is held
    where g(phi) = -N eps T0 has a solution with -2 < g'(phi) < 0, and beta is
    -g' at the stable zero of g. g is interpolated with a shape-preserving
    cubic, so that it never runs beyond the measured extremes.
    """
    if period is None or not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period!r}")
    T0, N = period, ratio
    g = curve(phases, advances)

    phi = np.linspace(0.0, HALF, GRID, endpoint=False)
    slope = g(phi, 1) / T0
    stable = (slope > -2.0) & (slope < 0.0)

    # steady errors held
    eps = -g(phi[stable]) / (N * T0)
    hold_slow = max(0.0, -eps.min()) if eps.size else 0.0
    hold_fast = max(0.0, eps.max()) if eps.size else 0.0

    # zeros of g, stable where 0 < beta < 2
    values = g(phi)
    zeros = []
    for i in np.flatnonzero(np.sign(values) != np.sign(np.roll(values, -1))):
        if values[i] == 0.0:
            zeros.append(phi[i])
        else:
            zeros.append(brentq(g, phi[i], phi[i] + HALF / GRID) % HALF)
    zeros = np.array(sorted(zeros))
    betas = -g(zeros, 1) / T0
    stable_zeros = [(z, b) for z, b in zip(zeros, betas) if 0.0 < b < 2.0]
    if not stable_zeros:
        raise ValueError("the phase response has no stable zero")

    # the stable zero with the widest basin between its unstable neighbours
    unstable = zeros[betas <= 0.0]

    def basin(z):
        if unstable.size == 0:
            return HALF
        return np.min(np.mod(unstable - z, HALF)) + np.min(np.mod(z - unstable, HALF))

    zero, _ = max(stable_zeros, key=lambda item: basin(item[0]))

    # local slope at the zero
    x, y = table(phases, advances)
    offset = (np.mod(x - zero + HALF / 2, HALF) - HALF / 2) * T0
    nearest = np.argsort(np.abs(offset))[:SLOPE_POINTS]
    beta = -np.polyfit(offset[nearest], y[nearest], 2)[1]
    return {
        "hold_slow_pct": 100.0 * hold_slow,
        "hold_fast_pct": 100.0 * hold_fast,
        "beta": float(beta),
        "zero": float(zero),
        "lock_points": sorted(float(z + shift) for z, _ in stable_zeros for shift in (0.0, HALF)),
        "advance_max": float(max(values.max(), 0.0)),
        "retard_max": float(max(-values.min(), 0.0)),
    }
