# ------------------------------------------------------------------------------
# lockcode.py  timing of the lock-point code capture
# ------------------------------------------------------------------------------
import os
import re
from pathlib import Path

import numpy as np

from model import measure

LIBERTY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"

# The kit has no Liberty at 1.71 V and 125 C or at 1.89 V and -40 C, so ss
# takes the slower 1.60 V view and ff the faster 1.95 V one.
LIBERTY = {
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

SLEW_LOW  = 0.2
SLEW_HIGH = 0.8


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
def _numbers(text):
    return np.array([float(value) for value in re.findall(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", text)])


def _cell_text(text, cell):
    match = re.search(r'cell\s*\(\s*"%s"\s*\)' % re.escape(cell), text)
    if not match:
        raise ValueError(f"Liberty holds no cell {cell}")
    following = re.search(r'\n\s*cell\s*\(', text[match.end():])
    return text[match.start():match.end() + following.start() if following else len(text)]


def constraint(text, timing_type, cell=CELL):
    """Worse of the rise and fall tables of one constraint of the D pin.

    Returns index_1 (clock transition, ns), index_2 (data transition, ns)
    and the table (ns) of the larger of the two constraints at each point.
    """
    body = _cell_text(text, cell)
    found = None
    for timing in re.finditer(r'timing\s*\(\s*\)\s*\{', body):
        end = body.find('timing_type', timing.end())
        if end < 0:
            break
        kind = re.match(r'timing_type\s*:\s*"?(\w+)"?', body[end:])
        block = body[timing.end():end]
        if kind and kind.group(1) == timing_type and 'related_pin : "CLK"' in block:
            found = block
            break
    if found is None:
        raise ValueError(f"{cell} has no {timing_type} constraint on CLK")
    tables = []
    for sense in ("rise_constraint", "fall_constraint"):
        match = re.search(sense + r'\s*\([^)]*\)\s*\{(.*?)\}', found, re.S)
        if not match:
            raise ValueError(f"{cell} {timing_type} has no {sense}")
        part = match.group(1)
        first = _numbers(re.search(r'index_1\s*\("([^"]*)"\)', part).group(1))
        second = _numbers(re.search(r'index_2\s*\("([^"]*)"\)', part).group(1))
        values = _numbers(re.search(r'values\s*\((.*?)\)\s*;', part, re.S).group(1))
        if values.size != first.size * second.size:
            raise ValueError(f"{cell} {timing_type} {sense}: {values.size} values for a "
                             f"{first.size} by {second.size} table")
        tables.append((first, second, values.reshape(first.size, second.size)))
    (first, second, rise), (_, _, fall) = tables
    return first, second, np.maximum(rise, fall)


def lookup(table, clock_slew, data_slew):
    """Bilinear value of a constraint table, clamped to its index range (ns)."""
    first, second, values = table
    x = float(np.clip(clock_slew, first[0], first[-1]))
    y = float(np.clip(data_slew, second[0], second[-1]))
    i = int(np.clip(np.searchsorted(first, x) - 1, 0, first.size - 2))
    j = int(np.clip(np.searchsorted(second, y) - 1, 0, second.size - 2))
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def limits(corner, clock_slew, data_slew, folder=LIBERTY_DIR):
    """Setup and hold of the capture flop at a corner and transitions (s)."""
    if corner not in LIBERTY:
        raise ValueError(f"no Liberty view for corner {corner!r}; known: {', '.join(LIBERTY)}")
    path = Path(folder) / LIBERTY[corner]
    if not path.is_file():
        raise ValueError(f"Liberty view {path} is missing")
    text = path.read_text()
    setup = lookup(constraint(text, "setup_rising"), clock_slew * 1e9, data_slew * 1e9)
    hold = lookup(constraint(text, "hold_rising"), clock_slew * 1e9, data_slew * 1e9)
    return setup * 1e-9, hold * 1e-9


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def transitions(t, v, vdd, edge, start, stop):
    """20 to 80 % transition times of every edge of v inside [start, stop] (s)."""
    low = measure.crossings(t, v, SLEW_LOW * vdd, edge)
    high = measure.crossings(t, v, SLEW_HIGH * vdd, edge)
    first, second = (low, high) if edge == "rise" else (high, low)
    times = []
    for begin in first[(first >= start) & (first <= stop)]:
        later = second[second > begin]
        if later.size:
            times.append(later[0] - begin)
    if not times:
        raise ValueError(f"no whole {edge} edge between {start:.6g} and {stop:.6g} s")
    return np.array(times)


def margin(clock, taps, setup, hold, start, stop):
    """Least time by which every tap edge clears the capture window.

    clock holds the rising edges at the flops' clock pin and taps maps each
    tap to all of its edges, both senses. For each clock edge inside
    [start, stop], the last tap edge before it must lead it by setup and the
    next one trail it by hold. Returns the margin (s), and the tap and side
    (setup or hold) that set it.
    """
    clock = measure._rising(clock, "clock edges")
    inside = clock[(clock >= start) & (clock <= stop)]
    if inside.size == 0:
        raise ValueError(f"no capture edge between {start:.6g} and {stop:.6g} s")
    if not taps:
        raise ValueError("no tap edges given")
    worst = (np.inf, None, None)
    for name, found in taps.items():
        found = np.sort(measure._series(found, f"{name} edges", minimum=2))
        for capture in inside:
            before = found[found < capture]
            after = found[found >= capture]
            if before.size == 0 or after.size == 0:
                raise ValueError(f"{name} has no edge on both sides of the capture at "
                                 f"{capture:.6g} s")
            for side, value in (("setup", capture - before[-1] - setup),
                                ("hold", after[0] - capture - hold)):
                if value < worst[0]:
                    worst = (float(value), name, side)
    return worst


def captured(clock, data, outputs, t, vdd, start, stop, delay=0.5e-9):
    """Whether every flop output after each capture equals its input at the capture.

    data and outputs map each tap to its input and output waveforms; the output
    is read delay after the clock edge.
    """
    clock = measure._rising(clock, "clock edges")
    inside = clock[(clock >= start) & (clock <= stop - delay)]
    if inside.size == 0:
        raise ValueError(f"no capture edge between {start:.6g} and {stop:.6g} s")
    wrong = 0
    for name, wave in data.items():
        before = np.interp(inside, t, wave) > vdd / 2
        after = np.interp(inside + delay, t, outputs[name]) > vdd / 2
        wrong += int(np.count_nonzero(before != after))
    return wrong
