# ------------------------------------------------------------------------------
# loop.py  closed loop on transistors at one corner
# ------------------------------------------------------------------------------
"""Whole raiclk core on transistors, preset near equilibrium, then measured.

Run by signoff as the loop bench and by `make loop CORNER=...`.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loopcheck, measure, rawfile, ring_tune  # noqa: E402
from model.ngspice import SimulationError, environment, run  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------
FREF = 100e6
TREF = 1 / FREF
RATIO = 8
TARGET = RATIO * FREF
SOURCE_VPP = 1.0
SOURCE_EDGE = 200e-12
LOAD = 50e-15

NULL_DEG = 90 + 360 / (2 * RATIO * 4)

# preset runs, coarse steps
PRESET_STEP = 25e-12
PHASE_RUN = 160e-9
PRESET_RUN = 400e-9
PRESET_AVERAGE = 200e-9
PRESET_TRIES = 5
RESIDUAL_TOL = 2e-3

# final run
SETTLE = 300e-9
WINDOW = 800e-9
WINDOW_STEP = TREF / RATIO / 200

# Slow internal nodes whose end values are carried from one preset run into the next
CARRY = ["xcore.xpdref.vservo"]


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def tie(name, level, vdd_net="vdd"):
    """A sky130_fd_sc_hd inverter whose input is tied to the opposite rail."""
    rail = "vss" if level else vdd_net
    return f"xtie_{name} {rail} vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1"


def deck(env, band, code, preset, start, stop, step, carry=None, hold=0, save_all=False,
         operating_point=False):
    vdd = env["vdd"]
    lines = [
        "raiclk closed loop on transistors",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {STDCELLS}",
        f".include {ROOT / 'spice' / 'ring.spice'}",
        f".include {ROOT / 'spice' / 'div8.spice'}",
        f".include {ROOT / 'spice' / 'raiclk_core.spice'}",
        "",
        "* supply",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "",
        "* reference from 50 ohm",
        f"vsource source 0 pulse(0 {SOURCE_VPP} {start:.6g} {SOURCE_EDGE} {SOURCE_EDGE} "
        f"{TREF / 2 - SOURCE_EDGE:.6g} {TREF:.6g})",
        "rsource source ref_in 50",
        "",
        "* codes and enables from tie-off inverters",
    ]
    for bit in range(6):
        lines.append(tie(f"band{bit}", (band >> bit) & 1))
    for bit in range(6):
        lines.append(tie(f"code{bit}", (code >> bit) & 1))
    lines += [tie("bias_en", 1), tie("ftl_hold", hold), tie("inj_en", 1), ""]

    lines += [
        "* core",
        "xcore vdd vss ref_in band0 band1 band2 band3 band4 band5 code0 code1 code2 code3 code4 code5",
        "+ bias_en ftl_hold inj_en clk0 clk90 clk180 clk270 div4 refclk",
        "+ ctrl_lo ctrl_hi ctrl_up vctrl amp_out pdref div8 raiclk_core",
        "",
        "* loads",
    ]
    for output in loopcheck.OUTPUTS:
        lines.append(f"cload_{output} {output} 0 {LOAD}")
    for net in ("div4", "refclk", "ctrl_lo", "ctrl_hi", "ctrl_up"):
        lines.append(f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__inv_1")

    initial = {"vctrl": preset, "xcore.xfilt.x": preset, "xcore.s1p": 0.6 * vdd,
               "xcore.s1n": 0.4 * vdd}
    initial |= carry or {}
    lines += ["", "* preset", ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items())]

    saved = ["refclk", "pdref", "div8", "vctrl", "amp_out", "xcore.vref", *loopcheck.OUTPUTS, *initial]
    if operating_point:
        lines += ["", ".control", "op", "print v(xcore.vref)", ".endc", ".end"]
        return "\n".join(lines) + "\n", vdd
    lines += [
        "",
        ".options method=trap",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".control",
        "save all" if save_all else "save " + " ".join(f"v({node})" for node in saved) + " i(vvdd)",
        "run",
        "set filetype=binary",
        "write loop.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vdd


# ------------------------------------------------------------------------------
# preset helpers
# ------------------------------------------------------------------------------
def simulate(env, name, **settings):
    text, vdd = deck(env, **settings)
    folder = Path(env["SIGNOFF_DIR"]) / name
    _, cpu = run(text, "loop", folder)
    return rawfile.last(folder / "loop.raw"), folder / "loop.raw", cpu


def residual(plot, start, stop):
    """Mean of amp_out less vctrl: the current into the filter capacitor times R1."""
    return (loopcheck.average(plot.time, plot["v(amp_out)"], start, stop)
            - loopcheck.average(plot.time, plot["v(vctrl)"], start, stop))


def pd_phase(plot, vdd, since):
    pdref = measure.crossings(plot.time, plot["v(pdref)"], vdd / 2, "rise")
    div8 = measure.crossings(plot.time, plot["v(div8)"], vdd / 2, "rise")
    return loopcheck.detector_phase(pdref, div8, TREF, since)


def carried(plot):
    return {node: float(plot[f"v({node})"][-1]) for node in CARRY if f"v({node})" in plot}


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(tuned=None):
    env = environment()
    vdd = env["vdd"]
    folder = Path(env["SIGNOFF_DIR"])
    cpu_total = 0.0

    # band and vctrl of the free ring
    if tuned is None:
        tuned = ring_tune.tune(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "ring",
                               TARGET, vdd)
    band, preset = tuned["code"], tuned["vctrl"]
    cpu_total += tuned.get("cpu", 0.0)
    code = loopcheck.dac_code(preset, vdd)
    period = 1 / TARGET

    # vref as loaded in the core, then the code that centring would pick
    text, _ = deck(env, band=band, code=code, preset=preset, start=0, stop=0, step=0,
                   hold=1, operating_point=True)
    log, cpu = run(text, "vref", folder / "vref")
    cpu_total += cpu
    found = [line.split("=")[-1] for line in log.splitlines() if line.strip().startswith("v(xcore.vref)")]
    if not found:
        raise SimulationError("operating point gave no vref")
    code = loopcheck.centred(code, float(found[0]), preset, vdd)
    print(f"band_code = {band}")
    print(f"vctrl_free_v = {preset:.6g}")

    # divider state: shift the reference by whole ring periods towards the null
    # The tracking loop is held here, so that vctrl sits at vref while the
    # injection alone pins the ring and the detector phase can be read.
    start = 2e-9
    plot, _, cpu = simulate(env, "phase", band=band, code=code, preset=preset, start=start,
                            stop=PHASE_RUN, step=PRESET_STEP, hold=1)
    cpu_total += cpu
    phase = pd_phase(plot, vdd, PHASE_RUN - 4 * TREF)
    shift = round((phase - NULL_DEG) / (360 / RATIO)) % RATIO
    start += shift * period
    print(f"pd_phase_first_deg = {phase:.6g}")

    # equilibrium of the filter: zero mean capacitor current, vref at the nearest code
    carry = carried(plot)
    points = []
    value = preset
    converged = False
    for attempt in range(PRESET_TRIES):
        plot, _, cpu = simulate(env, f"preset{attempt}", band=band, code=code, preset=value,
                                start=start, stop=PRESET_RUN, step=PRESET_STEP, carry=carry)
        cpu_total += cpu
        carry = carried(plot)
        error = residual(plot, PRESET_RUN - PRESET_AVERAGE, PRESET_RUN)
        vref = loopcheck.average(plot.time, plot["v(xcore.vref)"], PRESET_RUN - PRESET_AVERAGE, PRESET_RUN)
        points.append((value, error, code))
        print(f"preset_{attempt}_v = {value:.6g}")
        print(f"preset_{attempt}_code = {code}")
        print(f"preset_{attempt}_residual_mv = {error * 1e3:.4g}")

        # secant on the preset for this code, then recentre vref
        same = [(v, e) for v, e, c in points if c == code]
        if len(same) >= 2 and same[-1][1] != same[-2][1]:
            (v0, e0), (v1, e1) = same[-2], same[-1]
            estimate = v1 - e1 * (v1 - v0) / (e1 - e0)
        else:
            estimate = value + error / 4
        target = loopcheck.centred(code, vref, estimate, vdd)
        if abs(error) < RESIDUAL_TOL and target == code:
            converged = True
            break
        value, code = estimate, target
    print(f"settle_residual_mv = {error * 1e3:.4g}")
    print(f"vref_code = {code}")

    # final run: settle, then the window at 200 steps a cycle
    stop = SETTLE + WINDOW
    text, _ = deck(env, band=band, code=code, preset=value, start=start, stop=stop,
                   step=WINDOW_STEP, carry=carry)
    final = folder / "final"
    _, cpu = run(text, "loop", final)
    cpu_total += cpu
    figures, details = loopcheck.analyse(final / "loop.raw", SETTLE, stop, vdd, supply="vvdd")
    if not converged:
        figures["locked"] = 0
    figures["cpu_s"] = cpu_total
    loopcheck.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
