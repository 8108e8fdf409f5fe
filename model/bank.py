# ------------------------------------------------------------------------------
# bank.py  band bank capacitance at every code
# ------------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from model import rawfile
from model.ngspice import SimulationError, run

CODES     = 64
BITS      = 6
FREQUENCY = 800e6
CYCLES    = 3
STEPS     = 100

# Two whole cycles of the same code may differ by this share before the run
# counts as unsettled. An off plate reaches its keeper's level over a few
# cycles, and the last two cycles differ by at most 0.03% at tt, ss and ff.
DRIFT_LIMIT = 2e-3

# logic levels of the bits, least swing of a node (V)
LOGIC_MARGIN = 0.1
MIN_SWING    = 0.1

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER = "sky130_fd_sc_hd__inv_1"
NODES  = ("p", "n")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def standard_cell(name):
    """One sky130_fd_sc_hd subcircuit, copied from the PDK."""
    text = STANDARD_CELLS.read_text()
    start = text.find(f".subckt {name} ")
    if start < 0:
        raise SimulationError(f"{name} is not in {STANDARD_CELLS}")
    end = text.find(".ends", start)
    return text[start:end + len(".ends")]


def input_level(code, bit, vdd):
    """Inverter input that puts the bit of code on the bank."""
    return 0.0 if (code >> bit) & 1 else vdd


def deck(header, netlist, name, vdd, frequency=FREQUENCY):
    """Every code in turn, each in its own transient from its operating point.

    Both nodes swing from rail to rail in antiphase, as the ring's nodes do,
    rather than sitting at the ring's common mode for an AC run. The switch
    and keeper junctions and the keepers' conduction change across that
    swing, and only a large-signal run weighs them as the ring does. The
    antiphase drive also counts any capacitance between the nodes twice, as
    the ring does. The charge is read between the rails, so the centre of the
    sine (vdd/2) need not match the ring's common mode (about 0.54 vdd at tt).
    """
    period = 1.0 / frequency
    step = period / STEPS
    lines = [
        f"* band bank run {name}",
        f".include {header}",
        f".include {netlist}",
        standard_cell(DRIVER),
        "",
        "* supply",
        f"vsupply vdd 0 {vdd:.6g}",
        "",
        "* ring nodes in antiphase",
        f"vnodep  p   0 sin({vdd / 2:.6g} {vdd / 2:.6g} {frequency:.6g})",
        f"vnoden  n   0 sin({vdd / 2:.6g} {-vdd / 2:.6g} {frequency:.6g})",
        "",
        "* band bits from standard-cell inverters",
    ]
    for bit in range(BITS):
        lines.append(f"vcode{bit}  code{bit} 0 {input_level(0, bit, vdd):.6g}")
        lines.append(f"xdrive{bit} code{bit} 0 0 vdd vdd b{bit} {DRIVER}")
    lines += [
        "",
        "xbank vdd 0 p n b0 b1 b2 b3 b4 b5 band_bank",
        "",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        "set appendwrite",
    ]
    saved = "v(p) v(n) i(vnodep) i(vnoden) " + " ".join(f"v(b{bit})" for bit in range(BITS))
    for code in range(CODES):
        for bit in range(BITS):
            if code and input_level(code, bit, vdd) != input_level(code - 1, bit, vdd):
                lines.append(f"alter vcode{bit} {input_level(code, bit, vdd):.6g}")
        lines.append(f"tran {step:.6g} {CYCLES * period:.6g} 0 {step:.6g}")
        lines.append(f"write {name}.raw {saved}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Capacitance from a run
# ------------------------------------------------------------------------------
def swing_capacitance(time, voltage, current, extremes):
    """Charge over swing between successive extremes of a driven node.

    current is that of the driving source as ngspice reports it, positive
    into its positive terminal, so the node takes its negative. Every swing
    counts by its size and sign, so a reversed current reads negative.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    extremes = np.asarray(extremes, dtype=float)
    if time.ndim != 1 or time.size < 3 or voltage.shape != time.shape \
            or current.shape != time.shape:
        raise SimulationError(f"waveform holds {time.size} times, {voltage.size} voltages "
                              f"and {current.size} currents")
    if extremes.size < 2:
        raise SimulationError("fewer than two extremes to swing between")
    if extremes[0] < time[0] or extremes[-1] > time[-1]:
        raise SimulationError(f"waveform covers {time[0]:.4e} to {time[-1]:.4e} s, not the "
                              f"swings from {extremes[0]:.4e} to {extremes[-1]:.4e} s")

    charge = np.concatenate([[0.0], np.cumsum(-0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    swings = np.diff(np.interp(extremes, time, voltage))
    moved = np.diff(np.interp(extremes, time, charge))
    if np.min(np.abs(swings)) < MIN_SWING:
        raise SimulationError(f"the node swings by only {1e3 * np.min(np.abs(swings)):.2f} mV "
                              "between its extremes")
    return float(np.sum(moved * np.sign(swings)) / np.sum(np.abs(swings)))


def cycle_extremes(cycle, frequency=FREQUENCY):
    """Trough, peak and trough of node p in one whole cycle of the sine drive."""
    period = 1.0 / frequency
    return np.array([cycle - 0.25, cycle + 0.25, cycle + 0.75]) * period


def plot_code(plot, vdd):
    """Code on the band bits of a plot, each bit read at its mean level."""
    code = 0
    for bit in range(BITS):
        level = float(np.mean(plot[f"v(b{bit})"]))
        if vdd * LOGIC_MARGIN < level < vdd * (1 - LOGIC_MARGIN):
            raise SimulationError(f"band bit {bit} sits at {level:.3f} V, not at a logic level")
        code |= (level > vdd / 2) << bit
    return code


def code_capacitance(plot, frequency=FREQUENCY, cycles=CYCLES):
    """Capacitance of a node in the last whole cycle, mean of both nodes, and
    its relative change from the cycle before."""
    values = []
    for cycle in (cycles - 2, cycles - 1):
        extremes = cycle_extremes(cycle, frequency)
        sides = [swing_capacitance(plot.time, plot[f"v({node})"], plot[f"i(vnode{node})"],
                                   extremes) for node in NODES]
        values.append(float(np.mean(sides)))
    previous, last = values
    if last <= 0:
        raise SimulationError(f"node capacitance reads {last * 1e15:.3f} fF, not positive")
    return last, last / previous - 1.0


def read(path, vdd, frequency=FREQUENCY, cycles=CYCLES):
    """Capacitance and drift of every code, in code order, from a run's raw file."""
    plots = rawfile.read(path)
    if len(plots) != CODES:
        raise SimulationError(f"{path}: {len(plots)} plots, not one for each of {CODES} codes")
    capacitance, drift = [], []
    for index, plot in enumerate(plots):
        code = plot_code(plot, vdd)
        if code != index:
            raise SimulationError(f"{path}: plot {index} holds code {code}")
        value, change = code_capacitance(plot, frequency, cycles)
        if abs(change) > DRIFT_LIMIT:
            raise SimulationError(f"code {code} changed by {100 * change:.3f}% between its "
                                  f"last two cycles")
        capacitance.append(value)
        drift.append(change)
    return capacitance, drift


def measure(header, netlist, folder, vdd, name="band_bank"):
    """Run every code; return capacitance and drift by code, and the CPU time."""
    # appendwrite adds to a file left by an earlier run, so that file goes first
    raw = Path(folder) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    _, cpu = run(deck(header, netlist, name, vdd), name, folder)
    capacitance, drift = read(raw, vdd)
    return capacitance, drift, cpu


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(capacitance):
    """Bit capacitances, least step and largest weight error of a bank.

    Each bit's switched capacitance is its code alone against code 0. The
    unit is the slope of the straight line fitted to all codes, and bit k is
    held against 2^k units. Steps and errors keep their sign, and the worst
    error is the one of largest magnitude.
    """
    values = np.asarray(capacitance, dtype=float)
    if values.shape != (CODES,):
        raise SimulationError(f"{values.size} capacitances, not one for each of {CODES} codes")
    if not np.all(np.isfinite(values)):
        raise SimulationError("a code's capacitance is not finite")

    codes = np.arange(CODES)
    bits = np.array([values[1 << bit] - values[0] for bit in range(BITS)])
    steps = np.diff(values)
    lowest = int(np.argmin(steps))
    unit = float(np.polyfit(codes, values, 1)[0])
    if unit <= 0:
        raise SimulationError("the fitted unit is not positive, so no bit has a weight")
    errors = bits / (2.0 ** np.arange(BITS) * unit) - 1.0
    worst = int(np.argmax(np.abs(errors)))
    return {
        "code0": float(values[0]),
        "code63": float(values[-1]),
        "bits": bits,
        "unit": unit,
        "min_step": float(steps[lowest]),
        "min_step_code": lowest,
        "errors": errors,
        "weight_err": float(errors[worst]),
        "weight_err_bit": worst,
    }
