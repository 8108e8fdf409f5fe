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
from model.ring_tune import (BIAS_UNIT_CURRENT, BIAS_UNITS, LOOP_STEP, ring_include, ring_lines,
                             rising_crossings)

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

RATIO = 8

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
SETTLE_TIME    = 50e-9      # coarse-step lead-in with the pulse off
SETTLE_FACTOR  = 4          # coarse step as a multiple of the loop step
REFERENCE_IDLE = 25e-9      # reference period while the pulse is off
DUTY           = 0.5
PREVIEW_PULSES = 16
PREVIEW_GAP    = 12e-9      # least time between preview pulses
PREVIEW_SPREAD = 6e-9       # seeded random part of that time
PREVIEW_SEED   = 1
WARM_TIME      = 50e-9      # loop-step run ahead of the measured pulses
FREE_CYCLES    = 10         # free-running cycles ahead of the first pulse
PULSES         = 24
DISTINCT       = 16         # distinct phases a sweep must reach
SPACING_TIME   = 25e-9      # about 20 ring cycles at 800 MHz
SPACING_MIN    = 10         # ring cycles
OVERLAP        = 2          # sweep step is T0 / 2 / (PULSES - OVERLAP)
COMPENSATION   = 0.9        # share of the predicted advance taken off each gap
SKIP           = 1.5        # ring cycles after a pulse centre left out of the fit
SKIP_TIME      = 12e-9      # and at least this long, for the ring bias to recover
CHECK_FROM     = 5          # slow-way window, ring cycles after the pulse
CHECK_TO       = 25
SOURCE_OHM     = 50
EDGE           = 200e-12
MIN_PHASES     = 8          # distinct folded phases that hold() accepts
HALF           = 0.5        # period of the response, in ring periods
MERGE          = 0.002      # folded phases closer than this share of T0 are averaged
GRID           = 4000       # points of the interpolated response over HALF
SLOPE_POINTS   = 5          # measured points in the local fit for beta


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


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
        "* nbias as the bias cell makes it",
        f"ibias    vddbias nbias {BIAS_UNITS * BIAS_UNIT_CURRENT:.6g}",
        "xunit    nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58"
        f" pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult={BIAS_UNITS} m={BIAS_UNITS}",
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
    and the pulse train cannot lock the ring.
    """
    folder = Path(folder)
    idle = list(REFERENCE_IDLE * np.arange(0.5, SETTLE_TIME / REFERENCE_IDLE))
    random = np.random.default_rng(PREVIEW_SEED).random(PREVIEW_PULSES + 1)
    gaps = PREVIEW_GAP + PREVIEW_SPREAD * random
    pulses = list(idle[-1] + REFERENCE_IDLE + np.concatenate(([0.0], np.cumsum(gaps[:-2]))))
    stop = pulses[-1] + gaps[-1]
    highs = DUTY * np.diff(np.array(idle + pulses + [stop]))
    text = deck(header, netlist, code, vctrl, vdd, f"{name}_preview", SETTLE_FACTOR * step,
                stop, idle + pulses, high_time=highs, enable_at=idle[-1] + 0.75 * REFERENCE_IDLE,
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
    return state, result, cpu


def warm(header, netlist, folder, code, vctrl, vdd, step, state, name):
    """Free-running state and period at the loop step, with the pulse off."""
    folder = Path(folder)
    idle = list(REFERENCE_IDLE * np.arange(0.1, WARM_TIME / REFERENCE_IDLE))
    text = deck(header, netlist, code, vctrl, vdd, f"{name}_warm", step, WARM_TIME, idle,
                high_time=DUTY * REFERENCE_IDLE, enable_at=None, initial=state, snapshot=True)
    _, cpu = run(text, f"{name}_warm", folder)
    state = snapshot(folder / f"{name}_warm_state.raw")
    edges = _ring(rawfile.last(folder / f"{name}_warm.raw"), WARM_TIME / 2)
    if edges.size < 8:
        raise SimulationError(f"only {edges.size} ring periods in the second half of the warm run")
    period = float(np.polyfit(np.arange(edges.size), edges, 1)[0])
    return state, period, edges[-1] - WARM_TIME, cpu


def plan(period, last, rough, delay, pulses=PULSES):
    """Reference edges that sweep the pulse once over half a ring period.

    Each gap is a whole number of ring cycles plus the sweep step, less the
    advance that the rough response predicts for the pulse before it. The
    sweep starts at the largest advance.

    Only COMPENSATION of the predicted advance is taken off. Where the rough
    response overstates a steep rise, the sweep then slows down there
    instead of turning back and sitting on it.
    """
    cycles = max(SPACING_MIN, int(round(SPACING_TIME / period)))
    step = HALF / (pulses - OVERLAP)
    grid = np.linspace(0.0, HALF, GRID, endpoint=False)
    start = grid[np.argmax(rough(grid))]

    centre = last + (FREE_CYCLES + start) * period
    phase = start
    edges = []
    for k in range(pulses):
        edges.append(centre - delay)
        predicted = rough(np.mod(phase, HALF))
        centre += (cycles + step) * period - COMPENSATION * predicted
        phase += step + (1.0 - COMPENSATION) * predicted / period
    return edges, cycles, centre - delay + SKIP * period


def measure(header, netlist, folder, code, vctrl, vdd, step=LOOP_STEP, pulses=PULSES,
            name=None, distinct=DISTINCT):
    """Phase response of the ring at one band code and vctrl.

    Returns the free-running period (s), the phase of every pulse (fraction
    of the period after the preceding s2p - s2n rising crossing), its advance
    (s, positive when later crossings come earlier), the pulse widths at the
    switch gate (s) and the CPU time (s) of the three runs.
    """
    folder = Path(folder)
    name = name or f"prc{code}"
    state, rough, cpu_preview = preview(header, netlist, folder, code, vctrl, vdd, step, name)
    state, period, last, cpu_warm = warm(header, netlist, folder, code, vctrl, vdd, step,
                                         state, name)

    edges, cycles, stop = plan(period, last, curve(rough["phases"], rough["advances"]),
                               rough["delay"], pulses)
    text = deck(header, netlist, code, vctrl, vdd, name, step, stop, edges,
                high_time=DUTY * cycles * period, enable_at=0.0, initial=state)
    _, cpu = run(text, name, folder)
    plot = rawfile.last(folder / f"{name}.raw")
    result = response(plot.time, plot["v(s2p)"] - plot["v(s2n)"], plot["v(inj)"], vdd)
    if result["centres"].size != pulses:
        raise SimulationError(f"{result['centres'].size} pulses seen, {pulses} applied")

    x, _ = table(result["phases"], result["advances"])
    if x.size < distinct:
        raise SimulationError(f"the pulses fell on {x.size} distinct phases, "
                              f"{distinct} needed")
    result.update(cpu=cpu_preview + cpu_warm + cpu, cycles=cycles, edges=edges,
                  gap=float(np.max(np.diff(np.append(x, x[0] + HALF)))),
                  state=state, rough=rough, name=name)
    return result


def check(header, netlist, folder, code, vctrl, vdd, result, step=LOOP_STEP):
    """Advance of the first measured pulse read the slow way.

    The run is repeated from the same state with that pulse alone and with no
    pulse, and the crossings CHECK_FROM to CHECK_TO cycles after the pulse are
    compared.
    """
    folder = Path(folder)
    period, edge = result["period"], result["edges"][0]
    stop = result["centres"][0] + (CHECK_TO + 2) * period
    plots = {}
    cpu = 0.0
    for label, edges in (("one", [edge]), ("none", [])):
        name = f"{result['name']}_{label}"
        text = deck(header, netlist, code, vctrl, vdd, name, step, stop, edges,
                    high_time=DUTY * result["cycles"] * period, enable_at=0.0,
                    initial=result["state"])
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
