#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring_supply.py  regulated ring supply in the running ring
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import rawfile, regulator
from model.ngspice import SimulationError, environment, run
from model.rawfile import RawFileError
from model.ring_tune import RING, rising_crossings, ring_lines, window_limits

CODE          = 16
ENABLE        = 5e-9
LOAD          = 200e-9
LINE          = 260e-9
STOP          = 480e-9
EDGE          = 50e-12
STEP          = 10e-12
SUPPLY_DELTA  = 0.02
SOURCE_OHM    = 1000

# settling bands
FREQUENCY_BAND = 0.01
LOAD_BAND      = 5e-4
VRING_BAND     = 1e-3


def supply(vdd):
    return (f"pwl(0 {vdd:.6g} {LINE:.6g} {vdd:.6g} {LINE + EDGE:.6g} "
            f"{vdd + SUPPLY_DELTA:.6g})")


def deck(header, netlist, vdd):
    low, high = window_limits(vdd)
    middle = 0.5 * (low + high)
    lines = [
        "* ring supply run",
        f".include {header}",
        f".include {netlist}",
        f".include {RING}",
        "",
        "* supplies, all 20 mV up at the line step",
        f"vsupply  vdd     0  {supply(vdd)}",
        f"vbuffer  vddbuf  0  {supply(vdd)}",
        f"vbias    vddbias 0  {supply(vdd)}",
        "",
        "* bias cell, enabled through its source resistance",
        f"venable  enable  0  pwl(0 0 {ENABLE:.6g} 0 {ENABLE + EDGE:.6g} {vdd:.6g})",
        f"renable  enable  bias_en {SOURCE_OHM}",
        "xbias    vddbias 0 bias_en nbias ntail vlo vhi bias",
        "",
        "* mid-window control, then a step to the top of the window",
        f"vcontrol vctrl_src 0 pwl(0 {middle:.6g} {LOAD:.6g} {middle:.6g} "
        f"{LOAD + EDGE:.6g} {high:.6g})",
        f"rcontrol vctrl_src vctrl {SOURCE_OHM}",
    ]
    for bit in range(6):
        level = vdd if (CODE >> bit) & 1 else 0.0
        lines.append(f"vbit{bit}    b{bit}_src 0 {level:.6g}")
        lines.append(f"rbit{bit}    b{bit}_src b{bit} {SOURCE_OHM}")
    lines += ["rinject  inj 0 1k", ""]
    lines += ring_lines()
    lines += [
        "",
        ".ic v(s1p)=1.0 v(s1n)=0.8",
        ".options method=trap",
        f".tran {STEP:.4g} {STOP:.6g} 0 {STEP:.4g}",
        ".control",
        "set filetype=binary",
        "run",
        "write ring_supply.raw v(s2p) v(s2n) v(xring.vring) v(nbias) i(vsupply)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = environment()
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    vdd = env["vdd"]

    _, cpu = run(deck(header, netlist, vdd), "ring_supply", folder)
    plot = rawfile.read(Path(folder) / "ring_supply.raw")[0]
    time = plot.time
    if time[-1] < STOP * 0.999:
        raise SimulationError(f"run ends at {time[-1]:.4e} s, before {STOP:.4e} s")

    # disabled state
    disabled_current = -regulator.window_mean(time, plot["i(vsupply)"], 1e-9, ENABLE - EDGE)
    disabled_level = regulator.window_mean(time, plot["v(xring.vring)"], 1e-9, ENABLE - EDGE)

    # period by period
    edges = rising_crossings(time, plot["v(s2p)"] - plot["v(s2n)"])
    edges = edges[edges > ENABLE]
    if edges.size < 100:
        raise SimulationError(f"the ring made {edges.size} periods after the enable")
    ends, level = regulator.period_means(time, plot["v(xring.vring)"], edges)
    _, nbias = regulator.period_means(time, plot["v(nbias)"], edges)
    frequency = 1.0 / np.diff(edges)

    # start from the enable
    before = ends < LOAD
    start, f_start = regulator.settle_time(ends[before], frequency[before], ENABLE,
                                           FREQUENCY_BAND * frequency[before][-1])
    start_level, level_start = regulator.settle_time(ends[before], level[before], ENABLE,
                                                     VRING_BAND)
    _, nbias_start = regulator.settle_time(ends[before], nbias[before], ENABLE, VRING_BAND)

    # control step across the window
    loaded = (ends > LOAD) & (ends < LINE)
    load_settle, f_load = regulator.settle_time(ends[loaded], frequency[loaded], LOAD,
                                                LOAD_BAND * frequency[loaded][-1])
    level_settle, level_load = regulator.settle_time(ends[loaded], level[loaded], LOAD,
                                                     VRING_BAND)
    dip = (level[loaded] - level_load)[np.argmax(np.abs(level[loaded] - level_load))]

    # supply step
    stepped = ends > LINE
    line_settle, level_line = regulator.settle_time(ends[stepped], level[stepped], LINE,
                                                    VRING_BAND)
    _, f_line = regulator.settle_time(ends[stepped], frequency[stepped], LINE,
                                      LOAD_BAND * frequency[stepped][-1])
    _, nbias_line = regulator.settle_time(ends[stepped], nbias[stepped], LINE, VRING_BAND)
    jump = (level[stepped] - level_line)[np.argmax(np.abs(level[stepped] - level_line))]

    print(f"disabled_current_ua = {disabled_current * 1e6:.3f}")
    print(f"disabled_vring_v = {disabled_level:.4f}")
    print(f"start_ns = {(start) * 1e9:.1f}")
    print(f"vring_start_ns = {start_level * 1e9:.1f}")
    print(f"f_start_mhz = {f_start / 1e6:.2f}")
    print(f"vring_v = {level_start:.4f}")
    print(f"nbias_v = {nbias_start:.4f}")
    print(f"headroom_v = {vdd - level_start:.4f}")
    print(f"f_top_mhz = {f_load / 1e6:.2f}")
    print(f"load_vring_mv = {(level_load - level_start) * 1e3:.2f}")
    print(f"load_peak_mv = {dip * 1e3:.2f}")
    print(f"load_vring_settle_ns = {level_settle * 1e9:.2f}")
    print(f"load_settle_ns = {load_settle * 1e9:.2f}")
    print(f"line_vring_mv_v = {(level_line - level_load) / SUPPLY_DELTA * 1e3:.2f}")
    print(f"line_nbias_mv_v = {(nbias_line - nbias_start) / SUPPLY_DELTA * 1e3:.2f}")
    print(f"line_peak_mv = {jump * 1e3:.2f}")
    print(f"line_settle_ns = {line_settle * 1e9:.2f}")
    print(f"kvdd_with_bias_mhz_v = {(f_line - f_load) / SUPPLY_DELTA / 1e6:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RawFileError) as error:
        print(f"ring_supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
