# ------------------------------------------------------------------------------
# ring_tune.py  band table and tuning of the transistor ring
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from model import rawfile
from model.ngspice import SimulationError, run

ROOT = Path(__file__).resolve().parent.parent
RING = ROOT / "spice" / "ring.spice"

NODES = ["s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n"]
CODES = 64
WINDOW_LOW = 0.55
WINDOW_HIGH = 1.25
NOMINAL_VDD = 1.8

# Maximum step of every run that feeds the closed loop: 200 steps of an
# 800 MHz cycle. The ring runs up to 0.3% slow at 25 ps.
LOOP_STEP = 6.25e-12

# ------------------------------------------------------------------------------
# Window timing
# ------------------------------------------------------------------------------
# Window lengths follow a period estimate that covers the slow corner, so that
# every window holds at least one whole period after its settling time.
PERIOD_TOP = 1.25e-9
PERIOD_GROWTH = 0.04
SETTLE_PERIODS = 1.0
MEASURE_PERIODS = 2.2
SETTLE_FIXED = 0.3e-9
START_SETTLE = 4e-9
VCTRL_SETTLE = 3e-9
EDGE = 50e-12
MAX_STEP = 25e-12


def window_limits(vdd):
    scale = vdd / NOMINAL_VDD
    return WINDOW_LOW * scale, WINDOW_HIGH * scale


def period_estimate(code):
    return PERIOD_TOP * (1.0 + PERIOD_GROWTH * code)


def schedule(windows, measure_periods=MEASURE_PERIODS):
    """Start, settle end and stop of every (code, vctrl) window."""
    rows = []
    time = 0.0
    previous = windows[0][1]
    for index, (code, vctrl) in enumerate(windows):
        period = period_estimate(code)
        settle = SETTLE_FIXED + SETTLE_PERIODS * period
        if vctrl != previous:
            settle += VCTRL_SETTLE
        if index == 0:
            settle += START_SETTLE
        previous = vctrl
        stop = time + settle + measure_periods * period
        rows.append((time, time + settle, stop))
        time = stop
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


def deck(header, netlist, windows, rows, vdd, name, saved):
    starts = [row[0] for row in rows]
    codes = [code for code, _ in windows]
    lines = [
        f"* ring run {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {RING}",
        "",
        "* supplies",
        "vsupply  vdd    0  {vdd}",
        "vbuffer  vddbuf 0  {vdd}",
        "",
        "* nbias as the bias cell makes it, 10 uA into one unit device",
        "ibias    vdd nbias 10u",
        "xunit    nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58"
        " pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1",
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
        "* ring",
        "xring vdd 0 vctrl nbias inj b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n ring",
        "",
        "* output buffers on every node, outputs of stages 2 and 4 loaded with 50 fF",
    ]
    for stage in range(1, 5):
        for side, other in (("p", "n"), ("n", "p")):
            node = f"s{stage}{side}"
            lines.append(f"xbuf{node} vddbuf 0 {node} s{stage}{other} out_{node} outbuf")
            if stage in (2, 4):
                lines.append(f"cout_{node} out_{node} 0 50f")
    lines += [
        "",
        ".ic v(s1p)=1.0 v(s1n)=0.8",
        ".options method=trap",
        f".tran {MAX_STEP:.3g} {rows[-1][2]:.6g} 0 {MAX_STEP:.3g}",
        ".control",
        "run",
        f"write {name}.raw {saved} i(vsupply)",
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


def window_figures(time, difference, current, start, stop):
    """Frequency and mean supply current over the whole periods in a window."""
    crossings = rising_crossings(time, difference)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 2:
        raise SimulationError(f"no whole period between {start:.3e} and {stop:.3e} s")
    first, last = crossings[0], crossings[-1]
    frequency = (len(crossings) - 1) / (last - first)
    inside = (time >= first) & (time <= last)
    charge = np.trapezoid(current[inside], time[inside])
    return frequency, -charge / (time[inside][-1] - time[inside][0])


def sweep(header, netlist, folder, windows, vdd, name, save_all=False,
          measure_periods=MEASURE_PERIODS):
    """Frequency (Hz) and ring supply current (A) of every (code, vctrl) window."""
    rows = schedule(windows, measure_periods)
    saved = " ".join(f"v({node})" for node in NODES) if save_all else "v(s2p) v(s2n)"
    log, cpu = run(deck(header, netlist, windows, rows, vdd, name, saved), name, folder)
    plot = rawfile.read(Path(folder) / f"{name}.raw")[0]
    difference = plot["v(s2p)"] - plot["v(s2n)"]
    current = plot["i(vsupply)"]
    results = [window_figures(plot.time, difference, current, settle, stop)
               for _, settle, stop in rows]
    return results, cpu, plot, rows


def frequency(header, netlist, folder, code, vctrl, vdd=1.8, periods=6):
    """Free-running frequency and ring current at one code and vctrl."""
    results, cpu, _, _ = sweep(header, netlist, folder, [(code, vctrl)], vdd,
                               f"ring_point_{code}", measure_periods=periods)
    value, current = results[0]
    return {"frequency": value, "current": current, "cpu": cpu}


# ------------------------------------------------------------------------------
# Band table and tuning
# ------------------------------------------------------------------------------
def band_table(header, netlist, folder, vdd):
    """Frequency of every code at both ends of the control window."""
    low, high = window_limits(vdd)
    windows = [(code, low) for code in range(CODES)]
    windows += [(code, high) for code in reversed(range(CODES))]
    results, cpu, _, _ = sweep(header, netlist, folder, windows, vdd, "ring_bands")
    table = {}
    for (code, vctrl), (value, _) in zip(windows, results):
        table.setdefault(code, {})["low" if vctrl == low else "high"] = value
    return [(code, table[code]["low"], table[code]["high"]) for code in range(CODES)], cpu


def overlap(table):
    """Least shared range of adjacent bands, as a share of the narrower band."""
    worst = None
    for (_, low_a, high_a), (_, low_b, high_b) in zip(table[:-1], table[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        share = max(shared, 0.0) / narrower if narrower > 0 else 0.0
        worst = share if worst is None else min(worst, share)
    return worst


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
    """Frequency of every code at mid-window."""
    low, high = window_limits(vdd)
    middle = 0.5 * (low + high)
    windows = [(code, middle) for code in range(CODES)]
    results, cpu, _, _ = sweep(header, netlist, folder, windows, vdd, "ring_coarse")
    return [(code, value) for code, (value, _) in zip(range(CODES), results)], cpu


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


def tune(header, netlist, folder, target=800e6, vdd=1.8, table=None):
    """Band code and vctrl that put the ring at target, with K_VCO there.

    Without a band table the code comes from a mid-window sweep of every code.
    """
    low, high = window_limits(vdd)
    cpu = 0.0
    if table is None:
        coarse, cpu = coarse_table(header, netlist, folder, vdd)
        code = min(coarse, key=lambda row: abs(row[1] - target))[0]
        f_middle = dict(coarse)[code]
        vctrl = 0.5 * (low + high)
    else:
        code, vctrl = pick_band(table, target, vdd)

    # slope from 50 mV either side of the estimate
    delta = 0.05
    windows = [(code, vctrl - delta), (code, vctrl), (code, vctrl + delta)]
    results, spent, plot, rows = sweep(header, netlist, folder, windows, vdd,
                                       "ring_target", save_all=True)
    cpu += spent
    (f_minus, _), (f_centre, current), (f_plus, _) = results
    slope = (f_plus - f_minus) / (2 * delta)
    vctrl_target = vctrl + (target - f_centre) / slope
    if not low <= vctrl_target <= high:
        raise SimulationError(f"code {code} needs vctrl {vctrl_target:.3f} V for "
                              f"{target / 1e6:.1f} MHz, outside the window")
    _, settle, stop = rows[1]
    return {
        "code": code,
        "vctrl": vctrl_target,
        "kvco": slope,
        "frequency": f_centre,
        "vctrl_checked": vctrl,
        "current": current,
        "phases": node_phases(plot, settle, stop, f_centre),
        "cpu": cpu,
    }


# ------------------------------------------------------------------------------
# Control step
# ------------------------------------------------------------------------------
def step_response(header, netlist, folder, code, before, after, vdd=1.8, periods=40):
    """Period-by-period frequency after a vctrl step, and its settling time.

    The settling time is the end of the last period more than 1% away from
    the mean of the final ten periods, counted from the step. The residual is
    the error of the second period after the step.
    """
    windows = [(code, before), (code, after)]
    rows = schedule(windows, periods)
    rows[0] = (rows[0][0], rows[0][1], rows[0][1] + 4 * period_estimate(code))
    rows[1] = (rows[0][2], rows[0][2], rows[0][2] + periods * period_estimate(code))
    name = "ring_step"
    saved = "v(s2p) v(s2n) v(xring.xstage1.nlocal) v(nbias)"
    log, cpu = run(deck(header, netlist, windows, rows, vdd, name, saved), name, folder)
    plot = rawfile.read(Path(folder) / f"{name}.raw")[0]
    crossings = rising_crossings(plot.time, plot["v(s2p)"] - plot["v(s2n)"])
    step = rows[1][0]
    after_step = crossings[crossings > step]
    if len(after_step) < 14:
        raise SimulationError("too few periods after the control step")
    values = 1.0 / np.diff(after_step)
    final = values[-10:].mean()
    outside = np.nonzero(np.abs(values / final - 1.0) > 0.01)[0]
    settle = after_step[outside[-1] + 1] - step if len(outside) else 0.0
    before_step = crossings[(crossings > rows[0][1]) & (crossings < step)]
    initial = (len(before_step) - 1) / (before_step[-1] - before_step[0])
    return {"initial": initial, "final": final, "settle": settle,
            "residual": values[1] / final - 1.0, "cpu": cpu}


if __name__ == "__main__":
    # one point: header netlist folder code vctrl [vdd]
    arguments = sys.argv[1:]
    if len(arguments) not in (5, 6):
        raise SystemExit("usage: ring_tune.py HEADER NETLIST FOLDER CODE VCTRL [VDD]")
    point = frequency(arguments[0], arguments[1], arguments[2], int(arguments[3]),
                      float(arguments[4]), float(arguments[5]) if len(arguments) == 6 else 1.8)
    print(f"frequency_mhz = {point['frequency'] / 1e6:.3f}")
    print(f"current_ma = {point['current'] * 1e3:.4f}")
    print(f"cpu_s = {point['cpu']:.1f}")
