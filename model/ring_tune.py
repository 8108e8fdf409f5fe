# ------------------------------------------------------------------------------
# ring_tune.py  band table and tuning of the transistor ring
# ------------------------------------------------------------------------------
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from model import rawfile
from model.ngspice import SimulationError, run

ROOT = Path(__file__).resolve().parent.parent
RING = ROOT / "spice" / "ring.spice"

NODES       = ["s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n"]
CODES       = 64
WINDOW_LOW  = 0.55
WINDOW_HIGH = 1.25
NOMINAL_VDD = 1.8

# Maximum step of every run that feeds the closed loop: 200 steps of an
# 800 MHz cycle. The ring runs up to 0.3% slow at 25 ps.
LOOP_STEP = 6.25e-12

# ------------------------------------------------------------------------------
# Settling and timing
# ------------------------------------------------------------------------------
# The local bias filter settles with a time constant of 2.0 to 2.5 ns, and
# the ring bench accepts at most 3.2 ns, so every point waits five of those
# before its two measurement windows. A point that still drifts is run again
# with a doubled wait, at most EXTENSIONS times.
BIAS_TAU_MAX = 3.2e-9
SETTLE_TIME  = 5 * BIAS_TAU_MAX
START_SETTLE = 20e-9
START_FIT    = 4e-9
DRIFT_LIMIT  = 5e-4
EXTENSIONS   = 2

# band table
TABLE_STEPS   = 50
TABLE_CHUNK   = 16
TABLE_PERIODS = 2.5
PROBE_TIME    = 30e-9
FASTEST       = 2.0e9

# period bounds, which size the measurement windows
PERIOD_TOP          = 1.25e-9
PERIOD_GROWTH       = 0.04
PERIOD_BOUND_GROWTH = 0.05
SPAN_BOUND          = 0.3

# tuning point
TUNE_PERIODS = 4
TUNE_DELTA   = 0.05
SUPPLY_DELTA = 0.02
EDGE         = 50e-12



def window_limits(vdd):
    scale = vdd / NOMINAL_VDD
    return WINDOW_LOW * scale, WINDOW_HIGH * scale


def period_estimate(code):
    """Upper bound of the ring period at a code, over corners."""
    return PERIOD_TOP * (1.0 + PERIOD_GROWTH * code)


def schedule(windows, periods=TABLE_PERIODS, settle=SETTLE_TIME, period=period_estimate):
    """Start, settle end, middle and stop of every (code, vctrl) window."""
    rows = []
    time = 0.0
    for index, (code, _) in enumerate(windows):
        wait = settle + (START_SETTLE if index == 0 else 0.0)
        half = periods * period(code)
        rows.append((time, time + wait, time + wait + half, time + wait + 2 * half))
        time = rows[-1][3]
    return rows


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def _steps(values, starts):
    points = [(0.0, values[0])]
    for value, previous, start in zip(values[1:], values[:-1], starts[1:]):
        if value != previous:
            points += [(start, previous), (start + EDGE, value)]
    return points


def ring_include(netlist):
    """The ring's include line, unless the netlist already holds a drawn ring."""
    text = Path(netlist).read_text()
    if re.search(r"^\s*\.subckt\s+ring\s", text, re.IGNORECASE | re.MULTILINE):
        return "* ring from the extracted layout in the cell netlist"
    return f".include {RING}"


def bias_lines(supply="vddbias"):
    """The bias cell, enabled from its own supply, with the core's wire loads.

    Its nring output drives the ring's tails, as in the core, so the ring's
    unit current follows the cell over process, temperature and supply.
    """
    return [
        "* bias cell, enabled: nring feeds the ring's tails, nbias the other blocks",
        f"xbias    {supply} 0 {supply} nbias ntail vlo vhi nring bias",
        "cw_nring nring 0 10f",
        "cw_nbias nbias 0 10f",
    ]


def ring_lines():
    """The ring with an output buffer on every node, loaded as in the core."""
    lines = [
        "* ring",
        "xring vdd 0 vctrl nring inj b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n ring",
        "",
        "* output buffers on every node, outputs of stages 2 and 4 loaded with 50 fF",
    ]
    for stage in range(1, 5):
        for side, other in (("p", "n"), ("n", "p")):
            node = f"s{stage}{side}"
            lines.append(f"xbuf{node} vddbuf 0 {node} s{stage}{other} out_{node} outbuf")
            if stage in (2, 4):
                lines.append(f"cout_{node} out_{node} 0 50f")
    return lines


def deck(header, netlist, windows, rows, vdd, name, saved, step):
    """Ring run through the (code, vctrl) windows."""
    starts = [row[0] for row in rows]
    codes = [code for code, _ in windows]
    lines = [
        f"* ring run {name}",
        f".include {header}",
        f".include {netlist}",
        ring_include(netlist),
        "",
        "* supplies",
        f"vsupply  vdd     0  {vdd}",
        f"vbuffer  vddbuf  0  {vdd}",
        f"vbias    vddbias 0  {vdd}",
        "",
        *bias_lines(),
        "",
        "* control and band bits through 1 kohm",
        f"vcontrol vctrl_src 0 pwl({_pwl(_steps([v for _, v in windows], starts))})",
        "rcontrol vctrl_src vctrl 1k",
    ]
    for bit in range(6):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in codes]
        lines.append(f"vbit{bit}    b{bit}_src 0 pwl({_pwl(_steps(levels, starts))})")
        lines.append(f"rbit{bit}    b{bit}_src b{bit} 1k")
    lines += [
        "rinject  inj 0 1k",
        "",
    ]
    lines += ring_lines()
    write = f"write {name}.raw" if saved == "all" else f"write {name}.raw {saved} i(vsupply)"
    lines += [
        "",
        ".ic v(s1p)=1.0 v(s1n)=0.8",
        ".options method=trap klu",
        f".tran {step:.4g} {rows[-1][3] + 2 * step:.9g} 0 {step:.4g}",
        ".control",
        "set filetype=binary",
        "run",
        write,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def rising_crossings(time, signal, level=0.0):
    """Interpolated times where signal rises through level."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index] - level, signal[index + 1] - level
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def _checked(time, signal, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2 or signal.shape != time.shape:
        raise SimulationError(f"waveform holds {time.size} times and {signal.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SimulationError("waveform holds a value that is not finite")
    if time[-1] < stop:
        raise SimulationError(f"waveform ends at {time[-1]:.4e} s, before the window "
                              f"ends at {stop:.4e} s")
    return time, signal


def window_frequency(time, signal, start, stop):
    """Frequency over the whole periods of signal between start and stop."""
    time, signal = _checked(time, signal, stop)
    crossings = rising_crossings(time, signal)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 2:
        raise SimulationError(f"no whole period between {start:.4e} and {stop:.4e} s")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def window_drift(time, signal, start, middle, stop):
    """Frequencies of two consecutive windows and the relative change between them."""
    first = window_frequency(time, signal, start, middle)
    second = window_frequency(time, signal, middle, stop)
    return first, second, second / first - 1.0


def settled(drift, limit=DRIFT_LIMIT):
    return abs(drift) <= limit


def worst(values):
    """Value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise SimulationError("no value to pick a worst from")
    return max(values, key=abs)


def supply_current(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise SimulationError(f"no current samples between {start:.4e} and {stop:.4e} s")
    charge = np.trapezoid(current[inside], time[inside])
    return -charge / (time[inside][-1] - time[inside][0])


def time_constant(time, error, floor=2e-4):
    """Time constant of an exponential decay, from its samples above floor.

    The fit runs from the largest sample to the first one below floor, on the
    logarithm of the magnitude.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(error, dtype=float))
    if time.size < 3 or error.shape != time.shape:
        raise SimulationError("too few samples for a time constant")
    begin = int(np.argmax(error))
    below = np.nonzero(error[begin:] < floor)[0]
    end = begin + (below[0] if below.size else error.size - begin)
    if end - begin < 3:
        raise SimulationError(f"fewer than 3 samples above {floor:.1e} to fit a time constant")
    slope = np.polyfit(time[begin:end], np.log(error[begin:end]), 1)[0]
    if slope >= 0:
        raise SimulationError("the error does not decay")
    return -1.0 / slope


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _read(folder, name):
    return rawfile.read(Path(folder) / f"{name}.raw")[0]


def sweep(header, netlist, folder, windows, vdd, name, step, periods=TABLE_PERIODS,
          settle=SETTLE_TIME, saved="v(s2p) v(s2n)", period=period_estimate):
    """Frequency, drift and ring current of every (code, vctrl) window."""
    rows = schedule(windows, periods, settle, period)
    text = deck(header, netlist, windows, rows, vdd, name, saved, step)
    _, cpu = run(text, name, folder)
    plot = _read(folder, name)
    difference = plot["v(s2p)"] - plot["v(s2n)"]
    results = []
    for _, begin, middle, stop in rows:
        _, value, drift = window_drift(plot.time, difference, begin, middle, stop)
        current = supply_current(plot.time, plot["i(vsupply)"], begin, stop)
        results.append({"frequency": value, "drift": drift, "current": current})
    return results, cpu, plot, rows


def settled_sweep(header, netlist, folder, windows, vdd, name, step, periods=TABLE_PERIODS,
                  saved="v(s2p) v(s2n)", period=period_estimate):
    """sweep, with every drifting point run again after a doubled wait."""
    results, cpu, plot, rows = sweep(header, netlist, folder, windows, vdd, name, step,
                                     periods, SETTLE_TIME, saved, period)
    for result in results:
        result["extensions"] = 0
    for extension in range(1, EXTENSIONS + 1):
        drifting = [index for index, result in enumerate(results)
                    if not settled(result["drift"])]
        if not drifting:
            break
        again, spent, _, _ = sweep(header, netlist, folder, [windows[i] for i in drifting],
                                   vdd, f"{name}_again{extension}", step, periods,
                                   SETTLE_TIME * 2 ** extension, "v(s2p) v(s2n)", period)
        cpu += spent
        for index, result in zip(drifting, again):
            results[index] = result | {"extensions": extension}
    for (code, vctrl), result in zip(windows, results):
        if not settled(result["drift"]):
            raise SimulationError(f"code {code} at vctrl {vctrl:.3f} V still drifts by "
                                  f"{100 * result['drift']:.3f}% after {EXTENSIONS} extensions")
    return results, cpu, plot, rows


def frequency(header, netlist, folder, code, vctrl, vdd=1.8, step=LOOP_STEP):
    """Settled free-running frequency and ring current at one code and vctrl."""
    results, cpu, _, _ = settled_sweep(header, netlist, folder, [(code, vctrl)], vdd,
                                       f"ring_point_{code}", step, TUNE_PERIODS)
    return results[0] | {"cpu": cpu}


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------
def _probe(header, netlist, folder, vdd, code=0):
    """Frequency of a code's fastest point, which sets its chunk's step."""
    _, high = window_limits(vdd)
    windows = [(code, high)]
    rows = [probe_window(code)]
    name = f"ring_probe_{code}" if code else "ring_probe"
    _, cpu = run(deck(header, netlist, windows, rows, vdd, name, "v(s2p) v(s2n)",
                      1 / (TABLE_STEPS * FASTEST)), name, folder)
    plot = _read(folder, name)
    value = window_frequency(plot.time, plot["v(s2p)"] - plot["v(s2n)"], rows[0][1], rows[0][3])
    return value, cpu


def probe_window(code):
    """Start, settle end, middle and stop of a probe run at code.

    The window spans four periods of the code's bound from period_estimate,
    so a slow code still shows two rising crossings, and it starts where the
    top code's does.
    """
    period = period_estimate(code)
    start = PROBE_TIME - 4 * PERIOD_TOP
    return (0.0, start, start + 2 * period, start + 4 * period)


def band_chunk(header, netlist, folder, vdd, first):
    """Both window ends of 16 codes from first, at 50 steps of the chunk's fastest cycle.

    A probe of the first code at the top of the window gives the fastest cycle
    (bands fall with the code at a fixed vctrl), and the period bound of the
    schedule grows from it by code.
    """
    low, high = window_limits(vdd)
    fastest, cpu = _probe(header, netlist, folder, vdd, first)
    codes = list(range(first, min(first + TABLE_CHUNK, CODES)))
    windows = [(code, low) for code in codes] + [(code, high) for code in reversed(codes)]
    step = 1 / (TABLE_STEPS * fastest * 1.02)
    period = partial(_period_bound, fastest / (1 + SPAN_BOUND), first)
    try:
        results, spent, _, _ = settled_sweep(header, netlist, folder, windows, vdd,
                                             f"ring_bands_{first}", step, period=period)
    except SimulationError as error:
        if "no whole period" not in str(error):
            raise
        # The bounds assume bands that fall with the code. A bank whose
        # weights are out of order breaks that, so the chunk is run again
        # with the step of the fastest ring and the period of the slowest.
        results, spent, _, _ = settled_sweep(header, netlist, folder, windows, vdd,
                                             f"ring_bands_{first}_wide",
                                             1 / (TABLE_STEPS * FASTEST),
                                             period=lambda code: period_estimate(CODES - 1))
    found, details = {}, []
    for (code, vctrl), result in zip(windows, results):
        found.setdefault(code, {})["low" if vctrl == low else "high"] = result
        details.append({"code": code, "vctrl": vctrl, "step": step} | result)
    rows = [(code, found[code]["low"]["frequency"], found[code]["high"]["frequency"])
            for code in codes]
    return rows, details, cpu + spent


def band_table(header, netlist, folder, vdd, details=None):
    """Frequency of every code at both ends of the control window, in chunks of codes.

    The chunks share no run, so they run side by side, one thread each.
    details, where given, is filled with the drift and extensions of every
    point.
    """
    firsts = range(0, CODES, TABLE_CHUNK)
    with ThreadPoolExecutor(max_workers=len(firsts)) as pool:
        chunks = [pool.submit(band_chunk, header, netlist, folder, vdd, first)
                  for first in firsts]
        chunks = [chunk.result() for chunk in chunks]
    table, cpu = [], 0.0
    for rows, points, spent in chunks:
        table += rows
        cpu += spent
        if details is not None:
            details += points
    return table, cpu


def top_band(header, netlist, folder, vdd):
    """Highest frequency of the highest band inside the control window.

    Code 0 is read at both window ends, and code 1 at the top end to show
    that the bands fall from code 0, without which code 0 is not known to be
    the highest band.
    """
    low, high = window_limits(vdd)
    fastest, cpu = _probe(header, netlist, folder, vdd)
    windows = [(0, low), (0, high), (1, high)]
    step = 1 / (TABLE_STEPS * fastest * 1.02)
    period = partial(_period_bound, fastest / (1 + SPAN_BOUND), 0)
    results, spent, _, _ = settled_sweep(header, netlist, folder, windows, vdd, "ring_top",
                                         step, period=period)
    f_low, f_high, f_next = (result["frequency"] for result in results)
    if f_next >= f_high:
        raise SimulationError(f"code 1 runs at {f_next / 1e6:.1f} MHz, not below code 0 at "
                              f"{f_high / 1e6:.1f} MHz, so code 0 is not the highest band")
    return {"low": f_low, "high": f_high, "next": f_next, "fmax": max(f_low, f_high),
            "step": step, "cpu": cpu + spent}


def _period_bound(frequency, known, code):
    """Upper bound of the period at code from the slowest frequency measured at known."""
    return (1 + PERIOD_BOUND_GROWTH) ** (code - known) / frequency


def overlap(table):
    """Least shared range of adjacent bands, as a share of the narrower band."""
    worst_share = None
    for (_, low_a, high_a), (_, low_b, high_b) in zip(table[:-1], table[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        share = max(shared, 0.0) / narrower if narrower > 0 else 0.0
        worst_share = share if worst_share is None else min(worst_share, share)
    return worst_share


def pick_band(table, target, vdd):
    """Code holding target whose interpolated vctrl is nearest mid-window."""
    low, high = window_limits(vdd)
    middle = 0.5 * (low + high)
    best = None
    for code, f_low, f_high in table:
        if not min(f_low, f_high) <= target <= max(f_low, f_high):
            continue
        vctrl = low + (target - f_low) * (high - low) / (f_high - f_low)
        if best is None or abs(vctrl - middle) < abs(best[1] - middle):
            best = (code, vctrl)
    if best is None:
        raise SimulationError(f"no band holds {target / 1e6:.1f} MHz")
    return best


def coarse_table(header, netlist, folder, vdd):
    """Frequency of every code at mid-window, at 50 steps of the fastest cycle."""
    low, high = window_limits(vdd)
    middle = 0.5 * (low + high)
    fastest, cpu = _probe(header, netlist, folder, vdd)
    windows = [(code, middle) for code in range(CODES)]
    results, spent, _, _ = settled_sweep(header, netlist, folder, windows, vdd, "ring_coarse",
                                         1 / (TABLE_STEPS * fastest * 1.02))
    return [(code, result["frequency"]) for code, result in zip(range(CODES), results)], cpu + spent


def mid_window(header, netlist, folder, code, vdd):
    """Settled frequency of one code at mid-window, at the search's step, and its CPU."""
    found, cpu = mid_windows(header, netlist, folder, [code], vdd)
    return found[code], cpu


def mid_windows(header, netlist, folder, codes, vdd):
    """Settled frequencies of several codes at mid-window in one run, and its CPU."""
    low, high = window_limits(vdd)
    windows = [(code, 0.5 * (low + high)) for code in codes]
    results, cpu, _, _ = settled_sweep(header, netlist, folder, windows, vdd,
                                       "ring_search_" + "_".join(str(code) for code in codes),
                                       1 / (TABLE_STEPS * FASTEST))
    return {code: result["frequency"] for code, result in zip(codes, results)}, cpu


def search_band(header, netlist, folder, target, vdd, bits=6, measured=None):
    """Band that the sequencer's search picks for target, at mid-window.

    The sequencer keeps a bit from the top while the ring still runs at or
    above target, then keeps the nearer of that code and the next slower one.
    With bands that fall with the code, that is the nearer of the last code
    at or above target and the one after it. The two end codes give a first
    guess by a straight line in period, and runs of the codes about each
    guess find that pair. measured, where given, is filled with the frequency of
    every code run (Hz), and codes already in it are not run again.
    """
    cpu = 0.0
    measured = {} if measured is None else measured
    top = (1 << bits) - 1

    def take(codes):
        nonlocal cpu
        codes = [code for code in codes if code not in measured and 0 <= code <= top]
        if codes:
            found, spent = mid_windows(header, netlist, folder, codes, vdd)
            measured.update(found)
            cpu += spent
        ordered = sorted(measured)
        values = [measured[code] for code in ordered]
        if any(later >= earlier for earlier, later in zip(values[:-1], values[1:])):
            raise SimulationError("the measured bands do not fall with the code: " +
                                  ", ".join(f"{code} {measured[code] / 1e6:.1f} MHz"
                                            for code in ordered))

    take([0, top])
    if measured[0] < target:
        return 0, cpu
    if measured[top] >= target:
        return top, cpu

    # guesses on a straight line in period between the nearest codes either
    # side of target, each run with its neighbours, until the pair is found;
    # every round measures a code between the two, so top rounds are enough
    for _ in range(top):
        last = max(code for code in measured if measured[code] >= target)
        below = min(code for code in measured if measured[code] < target)
        if below == last + 1:
            break
        share = (1 / target - 1 / measured[last]) / (1 / measured[below] - 1 / measured[last])
        guess = int(round(last + share * (below - last)))
        take([code for code in (guess - 1, guess, guess + 1) if last < code < below])
    else:
        raise SimulationError(f"the band search found no pair about {target / 1e6:.1f} MHz "
                              f"in {top} rounds")
    following = last + 1
    if abs(measured[following] - target) < abs(measured[last] - target):
        return following, cpu
    return last, cpu


# ------------------------------------------------------------------------------
# Tuning point
# ------------------------------------------------------------------------------
def node_phases(plot, start, stop, value):
    """Phase of every ring node's rising mid-supply crossing after s1p, degrees."""
    time = plot.time
    level = 0.5 * (plot["v(s1p)"].max() + plot["v(s1p)"].min())
    reference = rising_crossings(time, plot["v(s1p)"], level)
    reference = reference[(reference >= start) & (reference <= stop)][0]
    phases = {}
    for node in NODES:
        crossings = rising_crossings(time, plot[f"v({node})"], level)
        crossings = crossings[crossings >= reference]
        phases[node] = ((crossings[0] - reference) * value * 360.0) % 360.0
    return phases


def ring_state(plot, instance="xring"):
    """Every node voltage of the ring at the last time point, as its parent names them."""
    prefix = f"v({instance}."
    state = {}
    for name in plot.names:
        key = name.lower()
        if key.startswith(prefix) and key.endswith(")"):
            state[key[len(prefix):-1]] = float(plot[name][-1])
    for node in NODES:
        state[node] = float(plot[f"v({node})"][-1])
    if len(state) <= len(NODES):
        raise SimulationError("the tuned run saved no node inside the ring")
    return state


def _quadratic_root(f_minus, f_centre, f_plus, delta, target):
    """Offset from the centre where a parabola through three points reaches target.

    Returns the offset and the slope there. The root nearest the linear
    estimate is kept.
    """
    slope = (f_plus - f_minus) / (2 * delta)
    curve = (f_plus + f_minus - 2 * f_centre) / (2 * delta ** 2)
    if slope == 0:
        raise SimulationError("the ring frequency does not move with vctrl")
    linear = (target - f_centre) / slope
    if curve == 0:
        return linear, slope
    roots = np.roots([curve, slope, f_centre - target])
    roots = roots[np.isreal(roots)].real
    if not roots.size:
        return linear, slope
    offset = roots[np.argmin(np.abs(roots - linear))]
    return offset, slope + 2 * curve * offset


def tune(header, netlist, folder, target=800e6, vdd=1.8, table=None, code=None):
    """Band code and vctrl that put the ring at target, with K_VCO and supply gain there.

    With a code, the search starts from that band at mid-window. Without a
    band table or a code, the code comes from a mid-window sweep of every
    code. Every run here is at LOOP_STEP.
    """
    low, high = window_limits(vdd)
    cpu = 0.0
    if code is not None:
        vctrl = 0.5 * (low + high)
    elif table is None:
        coarse, cpu = coarse_table(header, netlist, folder, vdd)
        code = min(coarse, key=lambda row: abs(row[1] - target))[0]
        vctrl = 0.5 * (low + high)
    else:
        code, vctrl = pick_band(table, target, vdd)

    # slope from 50 mV either side of the estimate
    windows = [(code, vctrl - TUNE_DELTA), (code, vctrl), (code, vctrl + TUNE_DELTA)]
    results, spent, _, _ = settled_sweep(header, netlist, folder, windows, vdd, "ring_target",
                                         LOOP_STEP, TUNE_PERIODS)
    cpu += spent
    minus, centre, plus = results
    offset, slope = _quadratic_root(minus["frequency"], centre["frequency"], plus["frequency"],
                                    TUNE_DELTA, target)
    vctrl_target = vctrl + offset
    if not low <= vctrl_target <= high:
        raise SimulationError(f"code {code} needs vctrl {vctrl_target:.3f} V for "
                              f"{target / 1e6:.1f} MHz, outside the window")

    # Tuned point at vdd with the whole ring state at the last time point,
    # and again 20 mV higher for the supply gain. They run apart, because
    # the bias cell takes longer than the waits to settle after a supply step.
    results, spent, plot, rows = settled_sweep(header, netlist, folder, [(code, vctrl_target)],
                                               vdd, "ring_tuned", LOOP_STEP, TUNE_PERIODS,
                                               saved="all")
    cpu += spent
    tuned = results[0]
    results, spent, _, _ = settled_sweep(header, netlist, folder, [(code, vctrl_target)],
                                         vdd + SUPPLY_DELTA, "ring_raised", LOOP_STEP,
                                         TUNE_PERIODS)
    cpu += spent
    raised = results[0]
    if tuned["extensions"]:
        raise SimulationError("the tuned point needed a longer wait, so its state is not settled")
    crossings = rising_crossings(plot.time, plot["v(s2p)"] - plot["v(s2n)"])
    period = 1.0 / tuned["frequency"]
    state_phase = (plot.time[-1] - crossings[-1]) / period
    kvdd = (raised["frequency"] - tuned["frequency"]) / SUPPLY_DELTA

    _, begin, _, stop = rows[0]
    return {
        "code": code,
        "vctrl": vctrl_target,
        "kvco": slope,
        "kvdd": kvdd,
        "frequency": tuned["frequency"],
        "vctrl_checked": vctrl,
        "current": tuned["current"],
        "phases": node_phases(plot, begin, stop, tuned["frequency"]),
        "cpu": cpu,
        "step": LOOP_STEP,
        "drift": worst([r["drift"] for r in (minus, centre, plus, raised, tuned)]),
        "state": ring_state(plot),
        "state_phase": state_phase,
        "period": period,
    }


# ------------------------------------------------------------------------------
# Control step
# ------------------------------------------------------------------------------
def step_response(header, netlist, folder, code, before, after, vdd=1.8, periods=40):
    """Settling of the local bias filter from the start, and a vctrl step after it.

    The time constant is fitted to the period-by-period frequency error from
    START_FIT on, where the tail nodes have left their DC operating point and
    kick the local bias hardest, and the ring has finished its own start. The
    settling time is the end of the last period more than 1% away from the
    mean of the final ten periods after the step. The residual is the error
    of the second period after the step.
    """
    windows = [(code, before), (code, after)]
    period = period_estimate(code)
    begin = START_SETTLE + SETTLE_TIME
    moment = begin + 4 * period
    rows = [(0.0, begin, begin + 2 * period, moment),
            (moment, moment, moment, moment + periods * period)]
    name = "ring_step"
    step = period_estimate(0) / TABLE_STEPS
    _, cpu = run(deck(header, netlist, windows, rows, vdd, name, "v(s2p) v(s2n)", step),
                 name, folder)
    plot = _read(folder, name)
    crossings = rising_crossings(plot.time, plot["v(s2p)"] - plot["v(s2n)"])

    # start
    before_step = crossings[crossings < moment]
    if len(before_step) < 14:
        raise SimulationError("too few periods before the control step")
    values = 1.0 / np.diff(before_step)
    initial = (len(before_step[before_step > begin]) - 1) / \
        (before_step[-1] - before_step[before_step > begin][0])
    ends = before_step[1:]
    fitted = ends > START_FIT
    tau = time_constant(ends[fitted], values[fitted] / initial - 1.0)

    # control step
    after_step = crossings[crossings > moment]
    if len(after_step) < 14:
        raise SimulationError("too few periods after the control step")
    values = 1.0 / np.diff(after_step)
    final = values[-10:].mean()
    error = values / final - 1.0
    outside = np.nonzero(np.abs(error) > 0.01)[0]
    settle = after_step[outside[-1] + 1] - moment if len(outside) else 0.0
    return {"initial": initial, "final": final, "settle": settle, "tau": tau,
            "residual": error[1], "cpu": cpu}


if __name__ == "__main__":
    # one point: header netlist folder code vctrl [vdd]
    arguments = sys.argv[1:]
    if len(arguments) not in (5, 6):
        raise SystemExit("usage: ring_tune.py HEADER NETLIST FOLDER CODE VCTRL [VDD]")
    point = frequency(arguments[0], arguments[1], arguments[2], int(arguments[3]),
                      float(arguments[4]), float(arguments[5]) if len(arguments) == 6 else 1.8)
    print(f"frequency_mhz = {point['frequency'] / 1e6:.3f}")
    print(f"current_ma = {point['current'] * 1e3:.4f}")
    print(f"drift_pct = {100 * point['drift']:.4f}")
    print(f"cpu_s = {point['cpu']:.1f}")
