# ------------------------------------------------------------------------------
# loop.py  closed loop on transistors at one corner
# ------------------------------------------------------------------------------
"""Whole raiclk core on transistors, settled from presets, then measured.

Run by signoff as the loop bench and by `make loop CORNER=...`. Settling runs
use coarse steps and hand their whole state (every node voltage) to the next
run, so the chain is one continuous simulation whose filter presets can be
corrected between links. The last link is the measured run at 200 steps a
cycle.
"""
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
# operating point and run plan
# ------------------------------------------------------------------------------
FREF = 100e6
TREF = 1 / FREF
RATIO = 8
TARGET = RATIO * FREF
SOURCE_VPP = 1.0
SOURCE_EDGE = 200e-12
LOAD = 50e-15
NULL_DEG = 90 + 360 / (2 * RATIO * 4)

REFERENCE_RUN = 2.5e-6
COARSE_STEP = 25e-12
START = 2e-9
CORNERS = ["tt"]
TRACK_LINKS = 8
TRACK_TOL_DEG = 8
CODE_STEP = 3
LINK_CYCLES = 30
LINK_AVERAGE = 12
LINKS = 6
RESIDUAL_TOL = 5e-3
MOVE_LIMIT = 10e-3

STRETCH_CYCLES = 10
WINDOW_CYCLES = 80
WINDOW_STEP = TREF / RATIO / 200

# Slow nodes of pdref's duty servo
SERVO = ["xcore.xpdref.vservo", "xcore.xpdref.avgp", "xcore.xpdref.avgn"]
PROBES = ["refclk", "pdref", "div8", "vctrl", "amp_out", "xcore.vref", "xcore.xfilt.x",
          *loopcheck.OUTPUTS, *SERVO]


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def tie(name, level):
    """A sky130_fd_sc_hd tie cell driving one code bit or enable."""
    high, low = (name, f"{name}_unused") if level else (f"{name}_unused", name)
    return f"xtie_{name} vss vss vdd vdd {high} {low} sky130_fd_sc_hd__conb_1"


def source(start):
    """The reference, whose first rising edge starts at start (mod Tref).

    A source whose next rising edge is more than half a period away starts
    high, as it would be in steady state.
    """
    start %= TREF
    width = TREF / 2 - SOURCE_EDGE
    if start <= TREF / 2:
        return (f"vsource source 0 pulse(0 {SOURCE_VPP} {start:.6g} {SOURCE_EDGE} "
                f"{SOURCE_EDGE} {width:.6g} {TREF:.6g})")
    return (f"vsource source 0 pulse({SOURCE_VPP} 0 {start - TREF / 2:.6g} {SOURCE_EDGE} "
            f"{SOURCE_EDGE} {width:.6g} {TREF:.6g})")


def deck(env, band, code, initial, start, stop, step, hold=0, inject=1, snapshot=False,
         record=0.0):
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
        source(start),
        "rsource source ref_in 50",
        "",
        "* codes and enables from tie-off inverters",
    ]
    lines += [tie(f"band{bit}", (band >> bit) & 1) for bit in range(6)]
    lines += [tie(f"code{bit}", (code >> bit) & 1) for bit in range(6)]
    lines += [tie("bias_en", 1), tie("ftl_hold", hold), tie("inj_en", inject), ""]

    lines += [
        "* core",
        "xcore vdd vss ref_in band0 band1 band2 band3 band4 band5 code0 code1 code2 code3 code4 code5",
        "+ bias_en ftl_hold inj_en clk0 clk90 clk180 clk270 div4 refclk",
        "+ ctrl_lo ctrl_hi ctrl_up vctrl amp_out pdref div8 raiclk_core",
        "",
        "* loads",
    ]
    lines += [f"cload_{output} {output} 0 {LOAD}" for output in loopcheck.OUTPUTS]
    lines += [f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__inv_1"
              for net in ("div4", "refclk", "ctrl_lo", "ctrl_hi", "ctrl_up")]

    lines += ["", "* preset"]
    items = [f"v({node})={value:.9g}" for node, value in initial.items()]
    lines += [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]

    probes = " ".join(f"v({node})" for node in PROBES)
    lines += [
        "",
        ".options method=trap klu",
        f".tran {step:.6g} {stop:.6g} {record:.6g} {step:.6g}",
        ".control",
        "save all" if snapshot else f"save {probes} i(vvdd)",
        "run",
        "set filetype=binary",
        f"write loop.raw {probes} i(vvdd)",
    ]
    if snapshot:
        lines += ["write state.raw all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_deck(env):
    """refbuf, pulsegen and pdref alone, to settle pdref's duty servo."""
    lines = [
        "raiclk reference path preset",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {STDCELLS}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        source(0.0),
        "rsource source ref_in 50",
        "xrefbuf vdd vss ref_in refclk refbuf",
        "xpulse vdd vss refclk vdd inj pulsegen",
        "xswitch s1p s1n inj vss inj_switch",
        "cs1p s1p 0 30f",
        "cs1n s1n 0 30f",
        "xpdref vdd vss refclk pdref pdref_b pdref",
        "xload refclk vss vss vdd vdd load sky130_fd_sc_hd__inv_1",
        "cpdref pdref 0 8f",
        "cpdrefb pdref_b 0 8f",
        ".options method=trap klu",
        f".tran 50p {REFERENCE_RUN:.6g} {REFERENCE_RUN - 2 * TREF:.6g} 50p",
        ".control",
        "save all",
        "run",
        "set filetype=binary",
        "write state.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
class Runner:
    def __init__(self, env):
        self.env = env
        self.folder = Path(env["SIGNOFF_DIR"])
        self.cpu = 0.0

    def run(self, name, text):
        folder = self.folder / name
        log, cpu = run(text, "loop", folder)
        self.cpu += cpu
        return folder, log

    def link(self, name, **settings):
        folder, _ = self.run(name, deck(self.env, **settings))
        plot = rawfile.last(folder / "loop.raw")
        state = None
        if settings.get("snapshot"):
            state = snapshot(folder / "state.raw")
            if "vctrl" not in state:
                raise SimulationError(f"{folder}: snapshot holds no vctrl")
        return plot, state


def node_name(vector):
    """The node of a saved vector; None for currents and device-internal nodes."""
    if vector.startswith("i(") or vector == "time":
        return None
    if vector.startswith("v(") and vector.endswith(")"):
        vector = vector[2:-1]
    return None if "#" in vector else vector


def snapshot(path, time=None):
    """Every node voltage at time (the last point by default), as .ic entries."""
    plot = rawfile.last(path)
    t = plot.time
    if time is None:
        time = t[-1]
    if not t[0] <= time <= t[-1]:
        raise SimulationError(f"{path}: no state at {time:.4g} s")
    state = {}
    for vector in plot.names[1:]:
        node = node_name(vector)
        if node:
            state[node] = float(np.interp(time, t, plot[vector]))
    return state


# Reference-path nodes of the stand-alone deck and their names in the loop
REFERENCE_NAMES = {"xrefbuf.": "xcore.xrefbuf.", "xpulse.": "xcore.xpulse.",
                   "xpdref.": "xcore.xpdref.", "refclk": "refclk", "ref_in": "ref_in",
                   "source": "source", "pdref": "pdref", "pdref_b": "xcore.pdref_b",
                   "inj": "xcore.inj"}


def reference_state(path, start):
    """The settled reference path at the instant its next rising edge is start away."""
    cycles = int(round(REFERENCE_RUN / TREF))
    found = snapshot(path, cycles * TREF - start % TREF)
    state = {}
    for node, value in found.items():
        for prefix, name in REFERENCE_NAMES.items():
            if prefix.endswith("."):
                if node.startswith(prefix):
                    state[name + node[len(prefix):]] = value
            elif node == prefix:
                state[name] = value
    if not all(node in state for node in SERVO):
        raise SimulationError(f"{path}: reference run holds no servo state")
    return state


def pd_phase(plot, vdd, since):
    pdref = measure.crossings(plot.time, plot["v(pdref)"], vdd / 2, "rise")
    div8 = measure.crossings(plot.time, plot["v(div8)"], vdd / 2, "rise")
    return loopcheck.detector_phase(pdref, div8, TREF, since)


def tail_average(plot, vector, cycles):
    stop = plot.time[-1]
    return loopcheck.average(plot.time, plot[vector], stop - cycles * TREF, stop)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(tuned=None):
    env = environment()
    vdd = env["vdd"]
    if env["SIGNOFF_CORNER"] not in CORNERS:
        raise SimulationError(f"the loop run is brought up at {', '.join(CORNERS)} only, "
                              f"not at {env['SIGNOFF_CORNER']}")
    runner = Runner(env)

    # band and vctrl of the free ring
    # The band is picked from the whole band table, as the band search would,
    # so that vctrl sits near mid-window where K_VCO is steady.
    if tuned is None:
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        table, spent = ring_tune.band_table(header, netlist, runner.folder / "ring", vdd)
        tuned = ring_tune.tune(header, netlist, runner.folder / "ring", TARGET, vdd, table=table)
        tuned["cpu"] = tuned.get("cpu", 0.0) + spent
    band, free = tuned["code"], tuned["vctrl"]
    runner.cpu += tuned.get("cpu", 0.0)
    code = loopcheck.dac_code(free, vdd)
    print(f"band_code = {band}")
    print(f"vctrl_free_v = {free:.6g}")

    # reference path settled on its own: coupling, duty servo and averages
    reference, _ = runner.run("reference", reference_deck(env))
    core = {"vctrl": free, "xcore.xfilt.x": free, "xcore.s1p": 0.6 * vdd, "xcore.s1n": 0.4 * vdd}

    # Tracking, as in the start-up sequence: the injection is off while the
    # frequency-tracking loop pulls the ring to 8 fref and div8 to the
    # detector null, and vref is recentred on vctrl between links as the
    # centring loop would. Each link ends on a rising reference edge and hands
    # its whole state to the next.
    state = reference_state(reference / "state.raw", START) | core
    offset = START
    for index in range(TRACK_LINKS):
        stop = offset + LINK_CYCLES * TREF
        plot, state = runner.link(f"track{index}", band=band, code=code, initial=state,
                                  start=offset, stop=stop, step=COARSE_STEP, inject=0,
                                  snapshot=True, record=stop - (LINK_AVERAGE + 1) * TREF)
        offset = 0.0
        phase = pd_phase(plot, vdd, plot.time[-1] - 4 * TREF)
        error = (phase - NULL_DEG + 180) % 360 - 180
        vref = tail_average(plot, "v(xcore.vref)", LINK_AVERAGE)
        vctrl = tail_average(plot, "v(vctrl)", LINK_AVERAGE)
        print(f"track_{index}_phase_deg = {phase:.5g}")
        print(f"track_{index}_vctrl_v = {vctrl:.5g}")

        # Far from the null, div8 is moved by whole clk0 counts instead: the
        # divider's nodes are taken from the same link a whole number of
        # ring periods earlier, where the ring had about the same phase.
        counts = round(error / (360 / RATIO)) % RATIO
        if counts:
            earlier = snapshot(runner.folder / f"track{index}" / "state.raw",
                               plot.time[-1] - (RATIO - counts) * TREF / RATIO)
            for node, value in earlier.items():
                if node.startswith("xcore.xdiv.") or node in ("div4", "div8", "xcore.div8_b"):
                    state[node] = value
            continue

        # centring only once the detector sits near its null
        target = loopcheck.centred(code, vref, vctrl, vdd)
        target = int(np.clip(target, code - CODE_STEP, code + CODE_STEP))
        if abs(error) < TRACK_TOL_DEG and target == code:
            break
        code = target

    # Injection on. Between links the filter capacitor and vctrl are moved by
    # a secant step towards zero mean capacitor current, and vref is recentred
    # on vctrl as the centring loop would.
    points = []
    converged = False
    error = float("nan")
    for index in range(LINKS):
        stop = LINK_CYCLES * TREF
        plot, state = runner.link(f"inject{index}", band=band, code=code, initial=state,
                                  start=0.0, stop=stop, step=COARSE_STEP, snapshot=True,
                                  record=stop - (LINK_AVERAGE + 1) * TREF)
        error = tail_average(plot, "v(amp_out)", LINK_AVERAGE) - tail_average(plot, "v(vctrl)", LINK_AVERAGE)
        vref = tail_average(plot, "v(xcore.vref)", LINK_AVERAGE)
        level = tail_average(plot, "v(xcore.xfilt.x)", LINK_AVERAGE)
        points.append((level, error, code))
        print(f"link_{index}_x_v = {level:.6g}")
        print(f"link_{index}_code = {code}")
        print(f"link_{index}_residual_mv = {error * 1e3:.4g}")

        same = [(v, e) for v, e, c in points if c == code]
        if len(same) >= 2 and same[-1][1] != same[-2][1]:
            (v0, e0), (v1, e1) = same[-2], same[-1]
            estimate = v1 - e1 * (v1 - v0) / (e1 - e0)
        else:
            estimate = level + error / 4
        target = loopcheck.centred(code, vref, estimate, vdd)
        target = int(np.clip(target, code - 1, code + 1))
        if abs(error) < RESIDUAL_TOL and target == code:
            converged = True
            break
        # A larger jump of vctrl than about 0.15% of frequency slips the injection
        move = float(np.clip(estimate - level, -MOVE_LIMIT, MOVE_LIMIT))
        state["xcore.xfilt.x"] += move
        state["vctrl"] += move
        code = target
    print(f"settle_residual_mv = {error * 1e3:.4g}")
    print(f"vref_code = {code}")

    # measured run from the settled state
    window_start = STRETCH_CYCLES * TREF
    stop = (STRETCH_CYCLES + WINDOW_CYCLES) * TREF + 1e-9
    folder, _ = runner.run("final", deck(env, band=band, code=code, initial=state, start=0.0,
                                         stop=stop, step=WINDOW_STEP))
    figures, _ = loopcheck.analyse(folder / "loop.raw", window_start,
                                   window_start + WINDOW_CYCLES * TREF, vdd, supply="vvdd")
    if not converged:
        figures["locked"] = 0
    figures["cpu_s"] = runner.cpu
    loopcheck.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
