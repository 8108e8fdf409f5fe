# ------------------------------------------------------------------------------
# loop.py  closed loop on transistors at one corner
# ------------------------------------------------------------------------------
"""The raiclk loop at one corner, started from the model's equilibrium.

Run by signoff as the loop bench and by `make loop CORNER=...`. The whole
core on transistors costs about 45 s of CPU a reference cycle, so the two
runs that the specification puts in place of the whole loop past 30 minutes
a corner stand for it. The fitted model predicts the equilibrium. On
transistors, a free-running ring run corrects the model's ring, a capture
run puts the ring on an injection lock point and the divider in its running
state, and ten reference cycles started in lock from the model's preset read
the free-running error, which corrects the model again, and the alignment
detector's readings, which place the vref code. On the settling core
(spice/raiclk_settling.spice: the fitted model's ring and dividers around the
transistor reference path, detector, amplifier, filter and DAC), settling
checks of 18 cycles read the drift of the filter capacitor's node and move
the presets of vctrl and the node to where that drift at the model's
slow-mode time constant would take them, until the DJ change still to come
is within 3 ps. Ten transistor cycles at the placed code, started in lock
from the settled presets, give the settling core's ring their free-running
error and may place the code again; after settling checks at the final code,
ten more transistor cycles there give the count, the correction's sign, the
first edge, the quadrature, the capture margin and the power. The settling
run then starts once from the settled preset with a phase error and runs to
its end at the loop's step with nothing changed: the window gives lock, DJ
and spur, a reference step after the window gives the response that the
model is held to, and supply ripple after the step the ripple's DJ.

With --transistor it is the whole loop on transistors: the ten-cycle check,
settling checks and a check at the placed code on the transistor core, and
one measured run there with the window, step and ripple.

With --low it is the lock500 bench instead: the same lock, up to the
ten-cycle check, put on the core at a 62.5 MHz reference from a fit at the
band used for 500 MHz. Its figures carry the prefix lock500_. No row reads
them, so signoff runs it only when asked (`make lock500 CORNER=...`).
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import (aligndet, loopcheck, lockcode, measure, rawfile, ring_tune, settling,  # noqa: E402
                   settling_run, stepcheck)
from model import ngspice  # noqa: E402
from model.ngspice import SimulationError, environment, run  # noqa: E402
from model.ring_tune import LOOP_STEP  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ------------------------------------------------------------------------------
# operating point and run plan
# ------------------------------------------------------------------------------
FREF = 100e6
LOW_FREF = 62.5e6
LOW_PULSES = 16
RATIO = 8
SOURCE_VPP = 1.0
SOURCE_EDGE = 200e-12
LOAD = 50e-15
CORNERS = ["tt", "ss", "ff"]

REFERENCE_RUN = 1.2e-6
START = 2e-9
FREE_RUN = 50e-9
FREE_AVERAGE = 20e-9
CAPTURE_CYCLES = 6
CHECK_CYCLES = 10
SETTLE_CHECK_CYCLES = 18
SETTLE_CHECKS = 2
CHECK_SKIP = 2
SETTLED_READINGS = 6
PHASE_ERROR = 50e-12
SETTLE_CYCLES = 8
STRETCH_CYCLES = 10
WINDOW_CYCLES = 20
START_CYCLES = (2, 8)
DETECTOR_CYCLES = 2
SLOW_CYCLES = 8
MOVE_RATIO_MAX = 2.0
FILTER_NODE = "xcore.xfilt.x"
START_ERROR_LIMIT = 0.02
START_RUN_LIMIT = 0.05
SETTLE_LIMIT_PS = 3.0


# The reference moves 60 ps earlier after the window. The step stands well
# above the sawtooth (15 to 23 ps), and a step earlier lowers the retard asked
# of the pulse, which keeps the pulse inside its hold range where the ring
# runs fast.
STEP = -60e-12
STEP_BASELINE = 6
STEP_AFTER = 30

# 20 mV peak-to-peak of 10 MHz on vdd for the last 20 cycles of the deck
RIPPLE_VPP = 20e-3
RIPPLE_FREQ = 10e6
RIPPLE_CYCLES = 20

# The detector's chop alternates every reference cycle, so that the pull-in
# and the step sweep both chop states through the null. It changes
# CHOP_DELAY after the reference edge, as the logic's flop would.
CHOP_DELAY = 0.7e-9
CHOP_EDGE = 100e-12

# Detector readings: the first READ_SKIP after a preset belong to the state
# the preset carried over; the sign is judged beyond SIGN_BAND of zero
# spacing shift, the plan's bound on a chop state's null; the code moves
# once, by MOVE_CODES at most, the logic's reach in lock.
READ_SKIP = 2
SIGN_BAND = 4e-12
MOVE_CODES = 24

LONG_TAUS = 3
LONG_EVERY = 50

# The long deck runs about 1,300 reference cycles, two to six hours of CPU
# depending on the machine, against the hour that guards every other deck.
LONG_TIMEOUT = 12 * 3600

TAPS = ("tap_div8", "tap_div4", "tap_div2", "tap_pol3")
QUAD_SPACINGS = ("0_90", "90_180", "180_270", "270_0")
TAP_INPUTS = ("div8", "div4", "div2", "pol3")
CAPTURE_CLOCK = "xcore.capclk"
PROBES = ["refclk", "pdref", "div8", "vctrl", "amp_out", "xcore.vref", "xcore.xfilt.x",
          "xcore.inj", "xcore.s2p", "xcore.s2n", *loopcheck.OUTPUTS, "div4", "div2", "pol3",
          "align_chop", "align_late", *(f"xcore.xalign.{node}" for node in ("capa", "capb", "q10", "chop_r")),
          CAPTURE_CLOCK, *TAPS, "xcore.pd_p", "xcore.pd_n"]
DIVIDER = ("xcore.xdiv.", "div4", "div8", "xcore.div8_b")

# Left out of a preset, so that the initial operating point solves them: the
# amplifier and the centring DAC are held in a capture run, and their released
# state follows from the detector output and the code.
SOLVED = ("xcore.xamp.", "amp_out", "xcore.xdac.", "xcore.vref")

# Handed on from one check to the next preset: the amplifier and DAC, whose
# loaded vref takes about ten cycles to settle from the operating point, and
# the detector with its filtered output.
HANDED_ON = SOLVED + ("xcore.xgilbert.", "xcore.pd_p", "xcore.pd_n")


class Rate:
    """Reference rate of one set of runs."""

    def __init__(self, fref):
        self.fref = fref
        self.tref = 1 / fref
        self.t0 = self.tref / RATIO

    def whole(self, time):
        """The least whole number of reference cycles that lasts time."""
        return int(np.ceil(time / self.tref - 1e-9)) * self.tref


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def tie(name, level):
    """A sky130_fd_sc_hd tie cell driving one code bit or enable."""
    high, low = (name, f"{name}_unused") if level else (f"{name}_unused", name)
    return f"xtie_{name} vss vss vdd vdd {high} {low} sky130_fd_sc_hd__conb_1"


def source(start, rate):
    """The reference, whose first rising edge starts at start (mod Tref).

    A source whose next rising edge is more than half a period away starts
    high, as it would be in steady state.
    """
    tref = rate.tref
    start %= tref
    width = tref / 2 - SOURCE_EDGE
    if start <= tref / 2:
        return (f"vsource source 0 pulse(0 {SOURCE_VPP} {start:.6g} {SOURCE_EDGE} "
                f"{SOURCE_EDGE} {width:.6g} {tref:.6g})")
    return (f"vsource source 0 pulse({SOURCE_VPP} 0 {start - tref / 2:.6g} {SOURCE_EDGE} "
            f"{SOURCE_EDGE} {width:.6g} {tref:.6g})")


def chop_source(start, rate):
    """The detector's chop: low in the first reference cycle from start, then
    alternating every cycle."""
    tref = rate.tref
    return (f"valign_chop align_chop 0 pulse(0 {{vdd}} "
            f"{start % tref + tref + CHOP_DELAY:.6g} {CHOP_EDGE:.6g} {CHOP_EDGE:.6g} "
            f"{tref - CHOP_EDGE:.6g} {2 * tref:.6g})")


def supply(ripple=None):
    """vdd, with RIPPLE_VPP of RIPPLE_FREQ from ripple (s) on."""
    if ripple is None:
        return "vvdd vdd 0 {vdd}"
    return f"vvdd vdd 0 dc {{vdd}} sin({{vdd}} {RIPPLE_VPP / 2:.6g} {RIPPLE_FREQ:.6g} {ripple:.9g})"


def preset_lines(initial):
    items = [f"v({node})={value:.9g}" for node, value in sorted(initial.items())]
    return [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


class Core:
    """The core that a loop deck instantiates, with what it saves and the
    parameters of its instance."""

    def __init__(self, name, includes, probes, title, params=None, lines=()):
        self.name, self.includes, self.probes, self.title = name, includes, probes, title
        self.params = dict(params or {})
        self.lines = list(lines)

    def instance(self):
        words = " ".join(f"{key}={value:.9g}" for key, value in self.params.items())
        return f"+ {self.name}" + (f" {words}" if words else "")


def transistor_core(env):
    """The whole core on transistors."""
    return Core("raiclk_core",
                [ring_tune.ring_include(env["SIGNOFF_NETLIST"]),
                 f".include {ROOT / 'spice' / 'div8.spice'}",
                 f".include {ROOT / 'spice' / 'raiclk_core.spice'}"],
                PROBES, "closed loop on transistors")


def deck(env, rate, band, code, initial, start, stop, hold=0, inject=1, snapshot=False,
         record=0.0, extra=(), ripple=None, core=None):
    core = core or transistor_core(env)
    lines = [
        f"raiclk {core.title} at {rate.fref / 1e6:g} MHz",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {STDCELLS}",
        *core.includes,
        *core.lines,
        "",
        "* supply",
        supply(ripple),
        "vvss vss 0 0",
        "",
        "* reference from 50 ohm",
        source(start, rate),
        "rsource source ref_in 50",
        "",
        "* codes and enables from tie-off cells",
    ]
    lines += [tie(f"band{bit}", (band >> bit) & 1) for bit in range(6)]
    lines += [tie(f"fine{bit}", (code >> bit) & 1) for bit in range(2)]
    lines += [tie(f"code{bit}", (code >> (bit + 2)) & 1) for bit in range(6)]
    lines += [tie("bias_en", 1), tie("ftl_hold", hold), tie("inj_en", inject), tie("chop", 0)]
    lines += ["", "* detector chop", chop_source(start, rate), ""]

    lines += [
        "* core",
        "xcore vdd vss ref_in band0 band1 band2 band3 band4 band5 code0 code1 code2 code3 code4 code5",
        "+ bias_en ftl_hold inj_en clk0 clk90 clk180 clk270 div4 refclk",
        "+ ctrl_lo ctrl_hi ctrl_up vctrl amp_out pdref div8 div2 pol3",
        "+ tap_div8 tap_div4 tap_div2 tap_pol3 fine0 fine1 chop align_chop align_late",
        core.instance(),
        "",
        "* loads",
    ]
    lines += [f"cload_{output} {output} 0 {LOAD}" for output in loopcheck.OUTPUTS]
    lines += [f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__inv_1"
              for net in ("div4", *TAPS, "refclk", "ctrl_lo", "ctrl_hi", "ctrl_up", "align_late")]
    lines += ["", "* preset", *preset_lines(initial)]

    # A snapshot run keeps every node over its last stretch, from which the
    # next preset is taken.
    probes = " ".join(f"v({node})" for node in (*core.probes, *(node for node in extra
                                                               if node not in core.probes)))
    lines += [
        "",
        ".options method=trap klu",
        f".tran {LOOP_STEP:.6g} {stop:.6g} {record:.6g} {LOOP_STEP:.6g}",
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


def reference_deck(env, rate, vservo):
    """refbuf, pulsegen and pdref alone, to settle pdref's duty servo.

    From its operating point pdref sticks high for over 1 us, so the servo
    starts from the level that the model fit found settled.
    """
    stop = rate.whole(REFERENCE_RUN)
    lines = [
        f"raiclk reference path preset at {rate.fref / 1e6:g} MHz",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {STDCELLS}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        source(0.0, rate),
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
        f".ic v(xpdref.vservo)={vservo:.6g} v(xpdref.avgp)={{vdd/2}} v(xpdref.avgn)={{vdd/2}}",
        ".options method=trap klu",
        f".tran {LOOP_STEP:.6g} {stop:.6g} {stop - 2 * rate.tref:.6g} {LOOP_STEP:.6g}",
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
# states
# ------------------------------------------------------------------------------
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
    resolution = 1e-15
    time = min(max(time, t[0]), t[-1]) if t[0] - resolution <= time <= t[-1] + resolution else time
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


def reference_state(path, start, rate):
    """The settled reference path at the instant its next rising edge is start away."""
    found = snapshot(path, rate.whole(REFERENCE_RUN) - start % rate.tref)
    state = {}
    for node, value in found.items():
        for prefix, name in REFERENCE_NAMES.items():
            if prefix.endswith("."):
                if node.startswith(prefix):
                    state[name + node[len(prefix):]] = value
            elif node == prefix:
                state[name] = value
    if not any(node.startswith("xcore.xpdref.") for node in state):
        raise SimulationError(f"{path}: reference run holds no pdref state")
    return state


def divider_nodes(state):
    return {node: value for node, value in state.items() if node.startswith(DIVIDER)}


def placement(angle, target):
    """Divider counts k and half-period flip h that bring div8 nearest target.

    Divider nodes taken k ring periods earlier delay div8 by k T0 (45 degrees
    at the detector), and a reference moved T0/2 later moves pdref and the
    pulse with it, so div8 lags by 22.5 degrees less while the pulse falls on
    the other lock point of the same ring period.
    """
    best = None
    for counts in range(RATIO):
        for flip in (0, 1):
            moved = angle + counts * 360 / RATIO - flip * 180 / RATIO
            error = (moved - target + 180) % 360 - 180
            if best is None or abs(error) < abs(best[2]):
                best = (counts, flip, error)
    return best


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
class Runner:
    def __init__(self, env):
        self.env = env
        self.folder = Path(env["SIGNOFF_DIR"])
        self.cpu = 0.0

    def run(self, name, text, timeout=None):
        folder = self.folder / name
        _, cpu = run(text, "loop", folder, **({"timeout": timeout} if timeout else {}))
        self.cpu += cpu
        print(f"{name}_cpu_s = {cpu:.1f}")
        return folder


def edges(plot, node, vdd, sense="rise"):
    return measure.crossings(plot.time, plot[f"v({node})"], vdd / 2, sense)


def pulse_centres(plot, vdd):
    rise = edges(plot, "xcore.inj", vdd, "rise")
    fall = edges(plot, "xcore.inj", vdd, "fall")
    fall = fall[fall > rise[0]]
    count = min(rise.size, fall.size)
    if count < 2:
        raise SimulationError("fewer than two injection pulses in the run")
    return 0.5 * (rise[:count] + fall[:count])


def detector_angle(plot, vdd, since, rate):
    return loopcheck.detector_phase(edges(plot, "pdref", vdd), edges(plot, "div8", vdd),
                                    rate.tref, since, cycles=2)


def cycle_means(plot, vector, bounds):
    return np.array([loopcheck.average(plot.time, plot[vector], low, high)
                     for low, high in zip(bounds[:-1], bounds[1:])])


def free_error(plot, vdd, cycles, injection, rate):
    """Free-running error and mean vctrl of the given reference cycles, read
    from the correction of each pulse.

    The ring phase at the pulse follows psi(k+1) = psi(k) + N eps + g(psi(k)) / T0,
    so the step of psi and the measured phase response g at psi give eps in
    every cycle, also while a phase error is still being pulled in.
    """
    ring = measure.crossings(plot.time, plot["v(xcore.s2p)"] - plot["v(xcore.s2n)"], 0.0, "rise")
    pulses = pulse_centres(plot, vdd)
    pulses = pulses[pulses > ring[0]]
    phases = loopcheck.pulse_phases(pulses, ring, rate.t0)
    steps = (np.diff(phases) + 0.5) % 1.0 - 0.5
    errors = (steps - injection.advance(phases[:-1]) / rate.t0) / RATIO
    levels = cycle_means(plot, "v(vctrl)", pulses)
    times = settling.cycle_times(pulses)
    first, last = cycles
    if errors.size < last:
        raise SimulationError(f"{errors.size} pulse intervals in the run, {last} needed")
    return errors[first:last], levels[first:last], phases[first:last], times[first:last]


def ring_error(plot, span, rate):
    """Free-running error and mean vctrl over the last span (s) of a run
    without injection."""
    ring = measure.crossings(plot.time, plot["v(xcore.s2p)"] - plot["v(xcore.s2n)"], 0.0, "rise")
    inside = ring[ring >= plot.time[-1] - span]
    if inside.size < RATIO:
        raise SimulationError(f"{inside.size} ring periods in the last {span * 1e9:.0f} ns")
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    level = loopcheck.average(plot.time, plot["v(vctrl)"], inside[0], inside[-1])
    return rate.t0 / period - 1.0, level


# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------
class Plan:
    """The fitted model's equilibrium, in the terms of the transistor deck."""

    def __init__(self, env, folder, fref=FREF, shared=None, pulses=None):
        from model import fit
        self.result = fit.fit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, env["vdd"],
                              fref=fref, shared=shared, pulses=pulses)
        self.loop = self.result["loop"]
        self.cpu = sum(self.result["cpu"].values())
        self.vservo = self.result["vservo"]
        self.prediction = self.loop.predict()

    def equilibrium(self):
        found = self.prediction
        lag = self.loop.detector.null + self.loop.lag(found["psi"])
        output = float(self.loop.detector.output(self.loop.lag(found["psi"])))
        return {"band": found["band"], "code": found["code"], "vctrl": found["vctrl"],
                "node": found["node"], "psi": found["psi"], "detector_deg": np.degrees(lag) % 360,
                "detector_v": output, "eps": found["error"], "dj": found["dj"]}

    def correct(self, error, vctrl):
        """Equilibrium of the model whose ring shows error at vctrl."""
        code = self.prediction["code"]
        self.loop = self.loop.with_offset(error, vctrl)
        self.prediction = self.loop.predict(start_code=code)
        return self.equilibrium()

    def at(self, code):
        """Equilibrium of the model at a placed vref code."""
        from model.edge_model import sawtooth_dj
        state = self.loop.equilibrium(code)
        if state is None:
            raise SimulationError(f"the model holds no lock at vref code {code}")
        error = self.loop.error(state.vctrl)
        self.prediction = self.prediction | {
            "code": code, "vctrl": state.vctrl, "node": state.node, "psi": state.psi,
            "error": error, "dj": sawtooth_dj(error, self.loop.ratio, self.loop.t0),
            "state": state}
        return self.equilibrium()

    def match(self, code, error, vctrl):
        """Equilibrium of the model matched to a settled lock at code: the
        ring takes the free-running error at vctrl and the amplifier's input
        offset the rest of the tracking loop's own."""
        self.loop = self.loop.matched(code, error, vctrl)
        return self.at(code)


# ------------------------------------------------------------------------------
# lock from the model
# ------------------------------------------------------------------------------
class Lock:
    """The model's lock put on the transistor core at one reference rate.

    The ring in the core, free-running with the filter held at vref, corrects
    the model's ring before any preset is taken from it. A capture run then
    puts the ring on an injection lock point and the divider in its running
    state, and ten cycles from the placed preset read the free-running error.
    """

    def __init__(self, env, runner, model, rate, prefix=""):
        self.env, self.runner, self.model, self.rate = env, runner, model, rate
        self.prefix = prefix
        self.vdd = env["vdd"]

    def say(self, name, value, form=".6g"):
        print(f"{self.prefix}{name} = {value:{form}}")

    def run(self, name, text):
        return self.runner.run(self.prefix + name, text)

    def settle(self):
        plan = self.model.equilibrium()
        self.say("band_code", plan["band"], "d")
        self.say("vref_code", plan["code"], "d")
        self.say("vctrl_model_v", plan["vctrl"])
        self.say("detector_model_deg", plan["detector_deg"], ".5g")
        self.say("eps_model_pct", 100 * plan["eps"], ".4g")

        # reference path settled on its own: coupling, duty servo and averages
        folder = self.run("reference", reference_deck(self.env, self.rate, self.model.vservo))
        self.reference = folder / "state.raw"
        plot = rawfile.last(self.reference)
        if np.ptp(plot["v(pdref)"]) < self.vdd / 2:
            raise SimulationError("pdref does not toggle at the end of the reference run")

        # ring in the core, free-running
        band, code = plan["band"], plan["code"]
        free = self.run("ring", deck(self.env, self.rate, band, code, self.kicked(plan), START,
                                     START + FREE_RUN, hold=1, inject=0))
        error, level = ring_error(rawfile.last(free / "loop.raw"), FREE_AVERAGE, self.rate)
        self.say("ring_eps_pct", 100 * error, ".4g")
        self.say("ring_vctrl_v", level)
        plan = self.model.correct(error, level)
        self.say("vref_code_ring", plan["code"], "d")
        self.say("vctrl_ring_v", plan["vctrl"])
        self.say("eps_ring_pct", 100 * plan["eps"], ".4g")
        self.plan = plan

        # Capture: the filter held at vref, injection on, the ring started by
        # a kick. It ends on a rising reference edge with the ring on a lock
        # point and the divider running.
        self.capture_end = START + CAPTURE_CYCLES * self.rate.tref
        record = self.capture_end - 2.2 * self.rate.tref
        self.capture = self.run("capture", deck(self.env, self.rate, band, plan["code"],
                                                self.kicked(plan), START, self.capture_end,
                                                hold=1, snapshot=True, record=record))
        plot = rawfile.last(self.capture / "loop.raw")
        self.handed_nodes = sorted(node for node in snapshot(self.capture / "state.raw")
                                   if node.startswith(HANDED_ON))
        angle = detector_angle(plot, self.vdd, record, self.rate)
        self.counts, self.flip, error = placement(angle, plan["detector_deg"])
        # The divider states lie 22.5 degrees apart at the detector, so the
        # capture's lock point can sit up to a quarter ring period from the
        # plan's. A reference moved later by what is left brings both the
        # detector's lag and the pulse's ring phase to the plan's (aligned).
        # The ten-cycle check starts at the capture's own lock point, whose
        # pull-in sweeps the detector through its null.
        self.remainder = error / 360 * self.rate.tref
        self.shift = 0.0
        self.say("capture_detector_deg", angle, ".5g")
        self.say("placement_counts", self.counts, "d")
        self.say("placement_flip", self.flip, "d")
        self.say("placement_error_deg", error, ".4g")
        return plan

    def start(self):
        """The first reference edge of a run from the placed preset."""
        return self.flip * self.rate.t0 / 2 + self.shift

    def aligned(self):
        """Later runs with the reference moved by the placement's remainder."""
        self.shift = self.remainder
        self.say("aligned_shift_ps", self.shift * 1e12, ".4g")

    def deck(self, plan, start, stop, **options):
        """A deck of the core from the plan's preset."""
        return deck(self.env, self.rate, plan["band"], plan["code"], self.preset(start, plan),
                    start, stop, extra=self.handed_nodes, **options)

    def kicked(self, plan):
        return reference_state(self.reference, START, self.rate) | {
            "vctrl": plan["vctrl"], "xcore.xfilt.x": plan["vctrl"],
            "xcore.s1p": 0.6 * self.vdd, "xcore.s1n": 0.4 * self.vdd}

    def preset(self, start, plan):
        """Capture state with the divider moved and the reference shifted.

        The detector output of the capture belongs to another divider state,
        so its cycle average is set to the model's at the planned lag.
        """
        state = snapshot(self.capture / "state.raw", self.capture_end)
        state = {node: value for node, value in state.items() if not node.startswith(SOLVED)}
        state |= divider_nodes(snapshot(self.capture / "state.raw",
                                        self.capture_end - self.counts * self.rate.t0))
        state |= reference_state(self.reference, start, self.rate)
        if "handed" in plan:
            state |= plan["handed"]
        else:
            common = 0.5 * (state["xcore.pd_p"] + state["xcore.pd_n"])
            state |= {"xcore.pd_p": common + plan["detector_v"] / 2,
                      "xcore.pd_n": common - plan["detector_v"] / 2}
        state |= {"vctrl": plan["vctrl"], "xcore.xfilt.x": plan["node"]}
        return state

    def check(self, plan, name="check", cycles=CHECK_CYCLES, read=True):
        """Cycles started in lock: the count, the free-running error and vctrl
        over the first ten, the filter node's drift over the last eight, the
        detector's readings, and the state handed to the next preset at the
        end."""
        start = self.start()
        end = start + cycles * self.rate.tref
        folder = self.run(name, self.deck(plan, start, end + self.rate.t0))
        plot = rawfile.last(folder / "loop.raw")
        handed = {node: value for node, value in snapshot(folder / "loop.raw", end).items()
                  if node.startswith(HANDED_ON)}
        errors, levels, phases, times = free_error(plot, self.vdd, (CHECK_SKIP, CHECK_CYCLES - 1),
                                                   self.model.loop.injection, self.rate)
        pulses = pulse_centres(plot, self.vdd)
        difference = cycle_means(plot, "v(xcore.pd_p)", pulses) - \
            cycle_means(plot, "v(xcore.pd_n)", pulses)
        nodes = cycle_means(plot, f"v({FILTER_NODE})", pulses)
        centres = settling.cycle_times(pulses)
        found = {
            "eps": float(errors.mean()),
            "detector_v": float(difference[-DETECTOR_CYCLES:].mean()),
            "handed": handed,
            "vctrl": float(levels.mean()),
            "vctrl_end": float(cycle_means(plot, "v(vctrl)", pulses)[-SLOW_CYCLES:].mean()),
            "drift": settling.drift_rate(centres[-SLOW_CYCLES:], nodes[-SLOW_CYCLES:]),
            "step": loopcheck.in_step(edges(plot, "refclk", self.vdd),
                                      edges(plot, "clk0", self.vdd),
                                      edges(plot, "div8", self.vdd), RATIO),
            "plot": plot,
            "span": (times[0], plot.time[-1]),
            "rows": detector_rows(plot, self.vdd, self.rate)[READ_SKIP:] if read else [],
        }
        self.say(f"{name}_phase_t0", phases.mean(), ".4g")
        self.say(f"{name}_eps_pct", 100 * found["eps"], ".4g")
        self.say(f"{name}_vctrl_v", found["vctrl"])
        self.say(f"{name}_node_drift_mv_us", found["drift"] * 1e-3, ".4g")
        self.say(f"{name}_detector_mv", found["detector_v"] * 1e3, ".4g")
        self.say(f"{name}_detector_deg", detector_angle(plot, self.vdd, plot.time[-1]
                                                        - 3 * self.rate.tref, self.rate), ".5g")
        return found


SETTLING_PROBES = ["refclk", "pdref", "div8", "vctrl", "amp_out", "xcore.vref", "xcore.xfilt.x",
                   "xcore.inj", "xcore.s2p", "xcore.s2n", *loopcheck.OUTPUTS, "div4",
                   "xcore.pd_p", "xcore.pd_n", "xcore.phi"]
PHASE_NODES = ("xcore.phi", "xcore.xosc.hs", "xcore.xosc.hc")


class SettlingLock(Lock):
    """The lock of a transistor Lock carried by the settling core: the
    behavioural ring and dividers of the fitted model around the transistor
    reference path, detector, amplifier, filter and DAC.

    Its timing comes from the transistor lock's reference and capture runs.
    A preset starts the ring with its pulse centre at the plan's ring phase
    and div8 on the ring cycle and half-cycle whose lag at the detector lies
    nearest the plan's. The detector, amplifier and DAC states are handed on
    between its runs as in the transistor lock.
    """

    def __init__(self, lock):
        super().__init__(lock.env, lock.runner, lock.model, lock.rate, prefix="settling_")
        self.reference, self.capture, self.capture_end = \
            lock.reference, lock.capture, lock.capture_end
        self.handed_nodes, self.flip, self.counts, self.shift = lock.handed_nodes, 0, 0, 0.0
        self.fnom = RATIO * self.rate.fref
        reference = rawfile.last(self.reference)
        pulse, pdref, width = settling_run.source_delays(
            reference.time, reference["v(inj)"], reference["v(pdref)"], self.vdd, 0.0,
            self.rate.tref)
        plot = rawfile.last(self.capture / "loop.raw")
        since = self.capture_end - 2.2 * self.rate.tref
        ring = measure.crossings(plot.time, plot["v(xcore.s2p)"] - plot["v(xcore.s2n)"], 0.0,
                                 "rise")
        ring = ring[ring > since]
        clk0 = edges(plot, "clk0", self.vdd)
        div8 = edges(plot, "div8", self.vdd)
        self.timing = settling_run.Timing(
            pulse=pulse, pdref=pdref, width=width,
            buffer=settling_run.modulo_delay(clk0[clk0 > since], ring, self.rate.t0),
            divider=settling_run.modulo_delay(div8[div8 > since], ring, self.rate.t0))
        self.common = 0.5 * sum(snapshot(self.capture / "state.raw", self.capture_end)[node]
                                for node in ("xcore.pd_p", "xcore.pd_n"))
        for name in ("pulse", "pdref", "width", "buffer", "divider"):
            self.say(f"{name}_ps", getattr(self.timing, name) * 1e12, ".5g")

    def core(self, plan, count):
        """The settling core with div8 on ring cycle count of eight."""
        ring = self.model.loop.ring
        return Core("raiclk_settling",
                    [f".include {ROOT / 'spice' / 'osc_model.spice'}",
                     f".include {ROOT / 'spice' / 'raiclk_settling.spice'}"],
                    SETTLING_PROBES, "settling run, behavioural ring and dividers",
                    params=settling_run.osc_parameters(ring, self.fnom, self.timing, count),
                    lines=settling_run.advance_function(self.model.loop.injection.phases,
                                                        self.model.loop.injection.advances))

    def preset(self, start, plan, error=0.0, half=0.0):
        """The reference path at start, the loop's nodes from the plan, and the
        ring's phase put where the plan has it, half a cycle on where half is
        0.5, for a reference error earlier than start."""
        state = reference_state(self.reference, start, self.rate)
        if "handed" in plan:
            state |= plan["handed"]
        else:
            state |= {"xcore.pd_p": self.common + plan["detector_v"] / 2,
                      "xcore.pd_n": self.common - plan["detector_v"] / 2}
        state |= {"vctrl": plan["vctrl"], "xcore.xfilt.x": plan["node"]}
        phase = settling_run.phase_preset(plan["psi"] + half, start - error, self.timing,
                                          self.fnom, self.rate.tref)
        state |= dict(zip(PHASE_NODES, (phase["phi"], phase["hs"], phase["hc"])))
        return state

    def deck(self, plan, start, stop, error=0.0, **options):
        """A deck of the settling core from the plan's preset, with the divider
        state whose lag at the detector lies nearest the plan's."""
        count, half, _ = settling_run.divider_state(plan["psi"], plan["detector_deg"],
                                                    self.timing, self.fnom)
        return deck(self.env, self.rate, plan["band"], plan["code"],
                    self.preset(start, plan, error, half), start, stop,
                    extra=self.handed_nodes, core=self.core(plan, count), **options)

    def check(self, plan, name="check", cycles=CHECK_CYCLES, read=False):
        return super().check(plan, name, cycles, read=False)


def converge(lock, model, plan):
    """The ten-cycle check, two settling checks, and the code placed from the
    detector's readings in them.

    The ten-cycle check corrects the model's ring from its free-running error.
    The two settling checks at the model's code put the presets of vctrl and
    the filter node where the line through their two drifts crosses zero, and
    the model is matched to that settled lock. Every reading of the three
    checks, whose pull-in sweeps the detector across the pulse, gives the
    detector's transfer and each chop state's null against the spacing shift
    of the same pulse. The code then moves to the code nearest the mean of
    the two states' turns, with the matched model's presets there, which a
    check at the placed code settles, and whose readings may move the code
    once more.
    """
    tau = model.loop.slow_mode(model.prediction["state"])
    lock.say("slow_tau_us", tau * 1e6, ".4g")

    # The detector, amplifier and DAC take about ten cycles to settle from a
    # preset, so every check hands their state at its end to the next preset.
    found = lock.check(plan)
    plan = model.correct(found["eps"], found["vctrl"]) | {"handed": found["handed"]}
    lock.say("vctrl_preset_v", plan["vctrl"])
    lock.say("node_preset_v", plan["node"])
    plan, status, second = settle_checks(lock, model, plan, tau)
    rows = found["rows"] + status["rows"]
    gain, nulls = detector_transfer(lock, rows, "checks'")

    code = plan["code"]
    model.match(code, plan["eps"], plan["vctrl"])
    placed = place(lock, model, plan, second, gain, nulls)
    if placed["code"] != code:
        plan, placed = placed_checks(lock, model, plan, placed, tau, status["ratio"])
    lock.say("vctrl_final_v", plan["vctrl"])
    lock.say("start_confirmed", status["confirmed"], "d")
    return plan, status | {"placed": placed}, tau


def detector_transfer(lock, rows, whose):
    """The detector's transfer and each chop state's null from readings."""
    try:
        gain, nulls = loopcheck.detector_fit(rows)
    except ValueError as error:
        raise SimulationError(f"the {whose} detector readings: {error}") from error
    lock.say("align_check_gain_mv_ps", gain * 1e-9, ".4g")
    lock.say("align_check_null_direct_ps", nulls[0] * 1e12, ".4g")
    lock.say("align_check_null_swapped_ps", nulls[1] * 1e12, ".4g")
    return gain, nulls


def place(lock, model, plan, found, gain, nulls, prefix=""):
    """The code nearest the mean of the two chop states' turns.

    A check's last readings, carried to the settled lock along K_VCO, give
    the spacing shift at the plan's code, and the matched model's
    free-running error at the codes either side gives its change a code.
    """
    rows = found["rows"][-SETTLED_READINGS:]
    polarity = in_polarity(found)
    shares, _ = loopcheck.state_readings(rows)
    loop = model.loop
    f0 = RATIO * lock.rate.fref
    shift = float(np.mean([row["shift"] for row in rows])) + \
        lock.rate.tref * loop.ring.kvco * (plan["vctrl"] - found["vctrl_end"]) / f0
    code = plan["code"]
    errors = []
    for neighbour in (code - 1, code + 1):
        state = loop.equilibrium(neighbour)
        if state is None:
            raise SimulationError(f"the model holds no lock at vref code {neighbour}")
        errors.append(loop.error(state.vctrl))
    per_code = lock.rate.tref * (errors[1] - errors[0]) / 2
    placed, turns = loopcheck.placed_code(code, nulls, shift, per_code, MOVE_CODES,
                                          len(loop.dac))
    if not polarity:
        # On the other lock point the window misses the pulse, and its
        # readings place nothing.
        placed = code
    lock.say(f"{prefix}align_polarity_ok", polarity, "d")
    lock.say(f"{prefix}align_model_direct_late_pct", shares[0], ".4g")
    lock.say(f"{prefix}align_model_swapped_late_pct", shares[1], ".4g")
    lock.say(f"{prefix}align_shift_model_ps", shift * 1e12, ".4g")
    lock.say(f"{prefix}align_shift_per_code_ps", per_code * 1e12, ".4g")
    lock.say(f"{prefix}align_turn_direct_code", turns[0], ".5g")
    lock.say(f"{prefix}align_turn_swapped_code", turns[1], ".5g")
    lock.say(f"{prefix}vref_code_placed", placed, "d")
    lock.say(f"{prefix}align_move_codes", placed - code, "d")
    return {"gain": gain, "nulls": nulls, "per_code": per_code, "code": placed,
            "from": code, "shares": shares, "turns": turns}


def in_polarity(found):
    """Whether a check's last readings lie on the lock point for which the
    detector's window is drawn, the first stage-2 crossing after each pulse
    rising."""
    rows = found["rows"][-SETTLED_READINGS:]
    if len(rows) < SETTLED_READINGS:
        raise SimulationError(f"{len(rows)} detector readings, fewer than {SETTLED_READINGS}")
    return int(all(row["rising"] for row in rows))


def settle_checks(lock, model, plan, tau):
    """Settling checks at the model's code, SETTLE_CHECKS at most.

    Each compares the free-running error of its first ten cycles with the
    plan's and reads the drift of the filter capacitor's node over its last
    eight. At the model's slow-mode time constant the first drift gives the
    move of vctrl still to come, and each later check, from the moved preset,
    gives the real ratio of the move to the estimate, so the preset moves to
    where the line through the last two drifts crosses zero. The checks stop
    once a check confirms its plan's error and leaves at most SETTLE_LIMIT_PS
    of DJ change to come. The plan's error moves with the presets along
    K_VCO, because the model's own equilibrium sits several millivolts off the
    transistors'.
    """
    f0 = RATIO * lock.rate.fref
    kvco = model.loop.ring.kvco
    rows, last, found = [], None, None
    status = {"confirmed": 0, "settled": 0}
    ratio = 1.0
    for index in range(1, SETTLE_CHECKS + 1):
        name = f"settle{index}"
        found = lock.check(plan, name, SETTLE_CHECK_CYCLES)
        rows += found["rows"]
        offset = 100 * abs(found["eps"] - plan["eps"])
        estimate = settling.remaining(found["drift"], tau)
        if last is not None and last[1] != estimate:
            ratio = float(np.clip((plan["vctrl"] - last[0]) / (last[1] - estimate),
                                  1 / MOVE_RATIO_MAX, MOVE_RATIO_MAX))
        move = estimate * ratio
        last = (plan["vctrl"], estimate)
        change = settling.dj_change_ps(move, kvco, lock.rate.fref)
        status = {"confirmed": int(offset <= START_ERROR_LIMIT),
                  "settled": int(change <= SETTLE_LIMIT_PS)}
        report(lock, name, offset, move, kvco)
        plan = moved(plan, found, move, kvco, f0)
        if status["confirmed"] and status["settled"]:
            break
    lock.say("settle_checks", index, "d")
    lock.say("settle_ratio", ratio, ".4g")
    return plan, status | {"rows": rows, "checks": index, "ratio": ratio}, found


def placed_checks(lock, model, plan, placed, tau, ratio):
    """Settling checks at the placed code, from the matched model's presets.

    The model's change of vctrl over a move of the code is only as good as
    its loop gain there, and at ss a move of ten codes left the measured
    window 1.5 mV from its lock (4 ps of DJ still to come). The first check's
    node drift, scaled by the ratio of real move to estimate that the checks
    at the model's code showed, moves the presets. Its readings, taken near
    the detector's null, place the code again, and at ss they put the turn a
    code above the first placement's. Where they move the code, the measured
    deck runs there from the check's settled presets moved by the model's
    change between the two codes; a check there moved them by 0.03 and
    0.13 mV at tt and ss (CI run of commit 088471a, schematic), 0.07 and
    0.35 ps of DJ still to come, so none runs. The check hands its detector
    state to the measured deck, and the amplifier and DAC state where the
    code stays.
    """
    settled = plan["vctrl"]
    plan = model.at(placed["code"]) | {"handed": unsolved(plan["handed"])}
    plan, found = placed_check(lock, model, plan, tau, ratio, abs(plan["vctrl"] - settled),
                               "placed")
    if found is None:
        return plan, placed
    again = place(lock, model, plan, found, placed["gain"], placed["nulls"], "second_")
    if again["code"] == placed["code"]:
        return plan, placed
    # the model's equilibrium at the new code is solved last, so that the
    # step response of the measured deck is compared at that code
    before = model.at(placed["code"])
    after = model.at(again["code"])
    change = after["vctrl"] - before["vctrl"]
    kvco = model.loop.ring.kvco
    plan = after | {
        "vctrl": plan["vctrl"] + change, "node": plan["node"] + change,
        "eps": plan["eps"] + kvco * change / (RATIO * lock.rate.fref),
        "handed": unsolved(plan["handed"])}
    lock.say("second_model_change_mv", change * 1e3, ".4g")
    return plan, again | {"from": placed["from"]}


def placed_check(lock, model, plan, tau, ratio, change, name):
    """One settling check at a placed code, and the plan moved by its drift.

    A move larger than the model's whole change of vctrl from the settled
    lock at the model's code means that the check left the lock it started
    from, as at ff, where its detector read 122 mV; the plan then stands and
    no check is returned.
    """
    f0 = RATIO * lock.rate.fref
    kvco = model.loop.ring.kvco
    found = lock.check(plan, name, SETTLE_CHECK_CYCLES)
    offset = 100 * abs(found["eps"] - plan["eps"])
    move = settling.remaining(found["drift"], tau) * ratio
    used = int(abs(move) <= change)
    report(lock, name, offset, move, kvco)
    lock.say(f"{name}_model_change_mv", change * 1e3, ".4g")
    lock.say(f"{name}_used", used, "d")
    if not used:
        return plan, None
    return moved(plan, found, move, kvco, f0), found


def unsolved(handed):
    """The handed state less the DAC and the amplifier, which belong to the
    old code, so that the operating point solves them again."""
    return {node: value for node, value in handed.items() if not node.startswith(SOLVED)}


def report(lock, name, offset, move, kvco):
    lock.say(f"{name}_offset_pct", offset, ".4g")
    lock.say(f"{name}_settle_ps", settling.dj_change_ps(move, kvco, lock.rate.fref), ".4g")
    lock.say(f"{name}_move_mv", move * 1e3, ".4g")


def moved(plan, found, move, kvco, f0):
    """The plan with vctrl and the filter node moved by move, its error
    carried from the check's along K_VCO, and the check's state handed on."""
    vctrl = plan["vctrl"] + move
    return plan | {"vctrl": vctrl, "node": plan["node"] + move,
                   "eps": found["eps"] + kvco * (vctrl - found["vctrl"]) / f0,
                   "handed": found["handed"]}


def lock_in(env, runner, model=None):
    """Fitted model, the lock placed on the core at 100 MHz and the settled plan."""
    model = model or fitted(env, runner)
    lock = Lock(env, runner, model, Rate(FREF))
    plan = lock.settle()
    plan, status, tau = converge(lock, model, plan)
    return model, lock, plan, status, tau


def substitute(env, runner, model):
    """The settling run and the transistor cycles that serve in place of the
    whole loop on transistors, and their figures.

    On transistors: the reference path, the free-running ring, the capture,
    and the ten-cycle check at the model's code, which corrects the model's
    ring and whose detector readings place the vref code. On the settling
    core: settling checks at the model's code, which move the presets to the
    tracking loop's equilibrium there, to which the model is matched, and
    again at each placed code. Where the ten-cycle check left its lock point,
    18 transistor cycles from the settled presets at the model's code take
    its place in correcting the ring and placing the code. On transistors
    again: ten cycles at the placed code, started in lock from the settled
    presets, whose free-running error the settling core's ring then takes and
    whose readings may place the code once more; the settling checks run at
    the final code, and ten more transistor cycles there. Those give the
    count, the correction's sign, the first edge, the quadrature, the capture
    margin and the power; the settling run from the settled presets at that
    code, with its phase error, window, step and ripple, gives the lock,
    jitter, spur, step response and ripple figures.
    """
    rate = Rate(FREF)
    lock = Lock(env, runner, model, rate)
    plan = lock.settle()
    tau = model.loop.slow_mode(model.prediction["state"])
    lock.say("slow_tau_us", tau * 1e6, ".4g")

    # ten cycles on transistors at the model's code
    found = lock.check(plan)
    plan = model.correct(found["eps"], found["vctrl"]) | {"handed": found["handed"]}
    rows = found["rows"]

    # Settled at the model's code on the settling core, and the code placed.
    # Where the check left the lock point it started on, its last readings
    # place nothing, and every later transistor run starts with the pulse at
    # the plan's ring phase: at ff the capture's lock point is 10.5 degrees
    # from the plan's at the detector, the check starts at a ring phase of
    # 0.665 T0 against the plan's 0.88, and near a free-running error of zero
    # a run from there slides to the other lock point of the ring's period.
    # Transistor cycles from the settled presets then read again, as many as
    # a settling check has, because their first readings still swing from
    # the preset to the lock, and the settling core's ring takes their
    # free-running error.
    settled = SettlingLock(lock)
    plan, status, _ = settle_checks(settled, model, plan, tau)
    code = plan["code"]
    model.match(code, plan["eps"], plan["vctrl"])
    held = []
    if not in_polarity(found):
        lock.aligned()
        found = lock.check(plan, "settled", SETTLE_CHECK_CYCLES)
        rows += found["rows"]
        held += found["rows"]
        model.loop = model.loop.with_offset(found["eps"], found["vctrl"])
    gain, nulls = detector_transfer(lock, rows, "checks'")
    placed = place(lock, model, plan, found, gain, nulls)
    if placed["code"] != code:
        plan, status = settle_at(settled, model, plan, placed["code"], tau)

    # Ten cycles on transistors at the placed code, which are the settled
    # check's where that ran and the code stayed. The settling core's ring
    # takes their free-running error, so that its settled presets are the
    # transistor loop's, and their readings may place the code again; the
    # settling checks then run at the final code and ten more transistor
    # cycles follow there.
    if not held or placed["code"] != code:
        found = lock.check(plan, "placed")
        rows += found["rows"]
        held += found["rows"]
        lock.say("placed_offset_pct", 100 * abs(found["eps"] - plan["eps"]), ".4g")
        model.loop = model.loop.with_offset(found["eps"], found["vctrl"])
    again = place(lock, model, plan, found, gain, nulls, "second_")
    plan, status = settle_at(settled, model, plan | {"handed": found["handed"]}, again["code"],
                             tau)
    found = lock.check(plan, "final_check")
    rows += found["rows"]
    held += found["rows"]
    if again["code"] != placed["code"]:
        placed = again | {"from": placed["from"]}
    figures = transistor_figures(found, model, plan, rate, env, rows, placed, held)

    # settling run from the settled presets with the phase error
    figures |= settling_figures(settled, model, plan, tau, status)
    figures["locked"] = int(figures["settling_locked"] and figures["count_ok"]
                            and figures["correction_sign_ok"])
    return figures


def settle_at(settled, model, plan, code, tau):
    """Settling checks on the settling core at a placed code, from the matched
    model's equilibrium there with the detector state handed on."""
    moved = model.at(code) | {"handed": unsolved(plan["handed"])}
    moved, status, _ = settle_checks(settled, model, moved, tau)
    return moved, status


def transistor_figures(found, model, plan, rate, env, rows, placed, held):
    """Figures of the transistor cycles at the final code, after the first
    CHECK_SKIP, and of the detector over every transistor run; the lock
    point is judged over held, the readings of the runs started from
    settled presets."""
    vdd = env["vdd"]
    plot = found["plot"]
    start, end = found["span"]
    pulses = pulse_centres(plot, vdd)
    start = pulses[pulses >= start][0] - rate.t0
    figures = alignment_figures(plot, vdd, rate, start, end - rate.t0)
    figures |= lockcode_figures(plot, vdd, env["SIGNOFF_CORNER"], start, end - rate.tref)
    figures["power_mw"] = measure.power_mw(plot.time, plot["i(vvdd)"], vdd, start,
                                           end - rate.t0)
    # The count starts one output period after the first cycle read, so that
    # no counted cycle begins before the run's first clock edges.
    ref = edges(plot, "refclk", vdd)
    step = loopcheck.in_step(ref[ref >= start + rate.t0], edges(plot, "clk0", vdd),
                             edges(plot, "div8", vdd), RATIO)
    figures["count_ok"] = int(step["in_step"])
    figures["count_cycles"] = step["cycles"]
    figures["clock_slips"] = step["clock_slips"]
    figures["divider_slips"] = step["divider_slips"]
    figures["transistor_eps_pct"] = 100 * found["eps"]
    figures["correction_sign_ok"] = int(np.sign(figures["correction_ps"])
                                        == np.sign(found["eps"]) != 0)
    window_rows = [row for row in found["rows"] if start <= row["pulse"] <= end]
    figures |= detector_figures(rows, window_rows, placed, lock_rows=held)
    return figures


def measured_times(start, rate):
    """Window, reference step, ripple and stop of a measured run whose
    reference starts at start."""
    window_start = start + (SETTLE_CYCLES + STRETCH_CYCLES) * rate.tref - rate.t0
    window_end = window_start + WINDOW_CYCLES * rate.tref
    step_time = start + (SETTLE_CYCLES + STRETCH_CYCLES + WINDOW_CYCLES + 0.5) * rate.tref
    ripple_start = step_time + (STEP_AFTER + 0.5) * rate.tref - rate.t0
    ripple_end = ripple_start + RIPPLE_CYCLES * rate.tref
    return window_start, window_end, step_time, ripple_start, ripple_end, ripple_end + rate.t0


def ripple_and_start(figures, final, vdd, ripple_start, ripple_end, start_error, status, key):
    """The ripple's DJ and slips, and the lock figure key cleared where the
    start was off its plan or unconfirmed or the window still drifts."""
    ripple, _ = loopcheck.analyse(final / "loop.raw", ripple_start, ripple_end, vdd)
    figures["ripple_dj_pp_ps"] = ripple["dj_pp_ps"]
    figures["ripple_slips"] = ripple["slips"]
    if (start_error > START_RUN_LIMIT or not status["confirmed"]
            or figures["dj_settle_ps"] > SETTLE_LIMIT_PS):
        figures[key] = 0
    return figures


def settling_figures(settled, model, plan, tau, status):
    """The settling run: from the settled presets with the phase error, the
    window, the reference step after it and the supply ripple after the step,
    in one run with nothing changed in between."""
    rate, vdd = settled.rate, settled.vdd
    start = PHASE_ERROR
    window_start, window_end, step_time, ripple_start, ripple_end, stop = \
        measured_times(start, rate)
    text = settled.deck(plan, start, stop, error=PHASE_ERROR, ripple=ripple_start)
    final = settled.run("run", stepped(text, start, rate, stop, step_time))
    figures, _ = loopcheck.analyse(final / "loop.raw", window_start, window_end, vdd)
    plot = rawfile.last(final / "loop.raw")
    first, _, _, _ = free_error(plot, vdd, START_CYCLES, model.loop.injection, rate)
    start_error = 100 * abs(first.mean() - plan["eps"])
    figures = {name: value for name, value in figures.items() if name != "locked"} | {
        "settling_locked": figures["locked"],
        "start_error_pct": start_error,
        "vctrl_kick_mv": 1e3 * loopcheck.kick(plot.time, plot["v(vctrl)"],
                                              edges(plot, "refclk", vdd), window_start,
                                              window_end),
        "dj_model_ps": plan["dj"] * 1e12,
        "settle_checks": status["checks"],
        "start_confirmed": status["confirmed"],
    }
    figures |= settle_figures(plot, vdd, model, rate, tau, window_start, window_end)
    figures |= step_figures(plot, vdd, model, rate, step_time, settled.runner.folder)
    return ripple_and_start(figures, final, vdd, ripple_start, ripple_end, start_error, status,
                            "settling_locked")


def fitted(env, runner):
    """The model fitted at 100 MHz."""
    model = Plan(env, runner.folder / "fit")
    runner.cpu += model.cpu
    print(f"fit_cpu_s = {model.cpu:.1f}")
    return model


def lockcode_figures(plot, vdd, corner, start, stop):
    """Margin of the lock-point code capture against the flops' setup and hold."""
    t = plot.time
    clock = edges(plot, CAPTURE_CLOCK, vdd, "rise")
    taps = {name: np.sort(np.concatenate([edges(plot, name, vdd, "rise"),
                                          edges(plot, name, vdd, "fall")]))
            for name in TAP_INPUTS}
    clock_slew = float(lockcode.transitions(t, plot[f"v({CAPTURE_CLOCK})"], vdd, "rise",
                                            start, stop).max())
    data_slew = max(float(lockcode.transitions(t, plot[f"v({name})"], vdd, sense, start,
                                               stop).max())
                    for name in TAP_INPUTS for sense in ("rise", "fall"))
    setup, hold = lockcode.limits(corner, clock_slew, data_slew)
    value, _, _ = lockcode.margin(clock, taps, setup, hold, start, stop)
    wrong = lockcode.captured(clock, {name: plot[f"v({name})"] for name in TAP_INPUTS},
                              {name: plot[f"v({tap})"] for name, tap in zip(TAP_INPUTS, TAPS)},
                              t, vdd, start, stop)
    return {"lockcode_margin_ps": value * 1e12, "lockcode_setup_ps": setup * 1e12,
            "lockcode_hold_ps": hold * 1e12, "lockcode_wrong": wrong}


def low_rate(env, runner, model):
    """The lock up to the ten-cycle check at 62.5 MHz.

    The 500 MHz band gets its own fit of the ring, the phase response and
    pdref, with a shorter sweep. The rest comes from the fit at 100 MHz.
    """
    low = Plan(env, runner.folder / "fit500", LOW_FREF, shared=model.result, pulses=LOW_PULSES)
    runner.cpu += low.cpu
    print(f"lock500_fit_cpu_s = {low.cpu:.1f}")
    low_lock = Lock(env, runner, low, Rate(LOW_FREF), prefix="lock500_")
    preset = low_lock.settle()
    found = low_lock.check(preset, read=False)
    step = found["step"]
    begin, end = found["span"]
    codes = lockcode_figures(found["plot"], env["vdd"], env["SIGNOFF_CORNER"], begin,
                             end - low_lock.rate.tref)
    return {
        "lock500_count_ok": step["in_step"],
        "lock500_clock_slips": step["clock_slips"],
        "lock500_divider_move_deg": step["divider_move"] * 360 / low_lock.rate.tref,
        "lock500_eps_pct": 100 * found["eps"],
        "lock500_preset_eps_pct": 100 * preset["eps"],
        "lock500_sign_ok": int(np.sign(found["eps"]) == np.sign(preset["eps"]) != 0),
    } | {f"lock500_{name}": value for name, value in codes.items()}


# ------------------------------------------------------------------------------
# measured run
# ------------------------------------------------------------------------------
def stepped(text, start, rate, stop, step_time):
    """The deck with its reference replaced by one that moves STEP at step_time."""
    times, levels = stepcheck.reference_knots(start, rate.tref, stop, step_time, STEP,
                                              SOURCE_VPP, SOURCE_EDGE)
    line = source(start, rate)
    if text.count(line) != 1:
        raise SimulationError("the loop deck holds no single reference source to replace")
    return text.replace(line, stepcheck.pwl_source("vsource", "source", "0", times, levels))


def step_figures(plot, vdd, model, rate, step_time, folder):
    """The transistors' response to the reference step against the model's."""
    ring = measure.crossings(plot.time, plot["v(xcore.s2p)"] - plot["v(xcore.s2n)"], 0.0, "rise")
    found = stepcheck.measured(pulse_centres(plot, vdd), ring, plot.time, plot["v(vctrl)"],
                               step_time, STEP, rate.t0, rate.tref, STEP_BASELINE, STEP_AFTER)
    locked = model.prediction["state"]
    psi, vctrl = model.loop.step_trace(STEP, STEP_AFTER, prediction=model.prediction)
    expected = stepcheck.modelled(psi, vctrl, locked.psi, locked.vctrl, STEP, rate.t0)
    swing = stepcheck.excursion(found.vctrl)

    table = np.column_stack([np.arange(STEP_AFTER), found.delay * 1e12, expected.delay * 1e12,
                             found.vctrl * 1e3, expected.vctrl * 1e3])
    np.savetxt(folder / "step_response.csv", table, delimiter=",", fmt="%.6g",
               header="cycle,delay_ps,delay_model_ps,vctrl_mv,vctrl_model_mv", comments="")
    return {
        "step_ps":              STEP * 1e12,
        "pre_step_delay_ps":    found.delay_scatter * 1e12,
        "vctrl_swing_mv":       swing * 1e3,
        "vctrl_swing_model_mv": stepcheck.excursion(expected.vctrl) * 1e3,
        "model_err_pct":        stepcheck.error_pct(found.delay, expected.delay, STEP),
        "vctrl_err_pct":        stepcheck.error_pct(found.vctrl, expected.vctrl, swing),
    }


def alignment_figures(plot, vdd, rate, window_start, window_end):
    """Correction per pulse, shift of the first stage-2 crossing after it against the
    undisturbed ring (both senses, read from three ring periods after the pulse
    before), and the four quadrature spacings over the window."""
    pulses = pulse_centres(plot, vdd)
    pulses = pulses[(pulses >= window_start) & (pulses <= window_end)]
    corrections = loopcheck.corrections(pulses, edges(plot, "clk0", vdd))
    stage2 = plot["v(xcore.s2p)"] - plot["v(xcore.s2n)"]
    crossings = np.sort(np.concatenate([measure.crossings(plot.time, stage2, 0.0, sense)
                                        for sense in ("rise", "fall")]))
    first = loopcheck.first_edge_shifts(pulses, crossings, n=2 * RATIO, skip=6.0)
    streams = {name: edges(plot, name, vdd) for name in loopcheck.OUTPUTS}
    spacings = loopcheck.quadrature(streams, window_start, window_end - rate.t0)
    figures = {"correction_ps": float(corrections.mean()) * 1e12,
               "correction_span_ps": float(np.ptp(corrections)) * 1e12,
               "first_edge_ps": float(first.mean()) * 1e12,
               "quad_edge_err_deg": loopcheck.worst(spacings)}
    for index, name in enumerate(QUAD_SPACINGS):
        figures[f"quad_{name}_deg"] = loopcheck.worst(spacings[:, index])
    return figures


def detector_rows(plot, vdd, rate, stop=None):
    """The alignment detector's readings in the core, one a pulse, up to stop."""
    crossings = aligndet.crossings(plot.time, plot["v(xcore.s2p)"] - plot["v(xcore.s2n)"])
    waves = {"capa": plot["v(xcore.xalign.capa)"], "capb": plot["v(xcore.xalign.capb)"],
             "chop": plot["v(xcore.xalign.chop_r)"], "late": plot["v(align_late)"]}
    try:
        rows = loopcheck.detector_rows(plot.time, waves, edges(plot, "xcore.inj", vdd),
                                       edges(plot, "xcore.xalign.q10", vdd),
                                       edges(plot, "clk270", vdd), edges(plot, "clk0", vdd),
                                       crossings, rate.t0, vdd)
    except ValueError as error:
        raise SimulationError(f"detector readings: {error}") from error
    return [row for row in rows if stop is None or row["pulse"] < stop]


def detector_figures(rows, window_rows, placed, lock_rows=None):
    """The detector proven on the readings of a pull-in and step, the lock
    point judged over lock_rows (all of rows where none are given), and the
    placed code read over the window."""
    lock_rows = rows if lock_rows is None else lock_rows
    try:
        figures = loopcheck.detector_proof(rows, SIGN_BAND)
        shares, held = loopcheck.state_readings(window_rows)
    except ValueError as error:
        raise SimulationError(f"detector figures: {error}") from error
    residual = float(np.mean(held)) / (figures["align_gain_mv_ps"] * 1e9)
    before = placed["shares"]
    return figures | {
        "lock_polarity_ok":       int(bool(lock_rows) and all(row["rising"] for row in lock_rows)),
        "vref_code_model":        placed["from"],
        "vref_code_placed":       placed["code"],
        "align_move_codes":       placed["code"] - placed["from"],
        "align_direct_late_pct":  shares[0],
        "align_swapped_late_pct": shares[1],
        "align_direct_turned":    int(placed["code"] != placed["from"]
                                      and (before[0] > 50) != (shares[0] > 50)),
        "align_swapped_turned":   int(placed["code"] != placed["from"]
                                      and (before[1] > 50) != (shares[1] > 50)),
        "align_tie":              int((shares[0] > 50) != (shares[1] > 50)),
        "align_residual_ps":      residual * 1e12,
        "align_code_ps":          abs(placed["per_code"]) * 1e12,
        "align_turned":           int(abs(residual) <= abs(placed["per_code"])),
    }


def settle_figures(plot, vdd, model, rate, tau, window_start, window_end):
    """Drift over the window and the DJ change it implies once run out."""
    pulses = pulse_centres(plot, vdd)
    pulses = pulses[(pulses >= window_start) & (pulses <= window_end)]
    times = settling.cycle_times(pulses)
    vctrl = settling.drift_rate(times, cycle_means(plot, "v(vctrl)", pulses))
    drift = settling.drift_rate(times, cycle_means(plot, f"v({FILTER_NODE})", pulses))
    move = settling.remaining(drift, tau)
    return {
        "window_drift_mv_us": vctrl * 1e-3,
        "node_drift_mv_us":   drift * 1e-3,
        "slow_tau_us":        tau * 1e6,
        "settle_move_mv":     move * 1e3,
        "dj_settle_ps":       settling.dj_change_ps(move, model.loop.ring.kvco, rate.fref),
    }


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def long_run(env, runner, model):
    """The measured run without its step, carried on over LONG_TAUS slow time
    constants, read in windows of WINDOW_CYCLES every LONG_EVERY cycles."""
    vdd = env["vdd"]
    model, lock, plan, status, tau = lock_in(env, runner, model)
    rate = lock.rate
    start = lock.start() + PHASE_ERROR
    first = SETTLE_CYCLES + STRETCH_CYCLES
    cycles = first + int(np.ceil(LONG_TAUS * tau / rate.tref)) + WINDOW_CYCLES
    stop = start + cycles * rate.tref + rate.t0
    final = runner.run("long", deck(env, rate, plan["band"], plan["code"],
                                    lock.preset(start, plan), start, stop),
                       timeout=LONG_TIMEOUT)
    rows = []
    for begin in range(first, cycles - WINDOW_CYCLES + 1, LONG_EVERY):
        window_start = start + begin * rate.tref - rate.t0
        figures, _ = loopcheck.analyse(final / "loop.raw", window_start,
                                       window_start + WINDOW_CYCLES * rate.tref, vdd)
        rows.append((window_start, figures))
        print(f"long_{begin}_dj_pp_ps = {figures['dj_pp_ps']:.6g}")
        print(f"long_{begin}_spur_dbc = {figures['spur_dbc']:.6g}")
        print(f"long_{begin}_vctrl_v = {figures['vctrl_v']:.6g}")
        print(f"long_{begin}_locked = {figures['locked']:d}")
    table = np.array([(time * 1e9, found["dj_pp_ps"], found["spur_dbc"], found["vctrl_v"],
                       found["locked"]) for time, found in rows])
    np.savetxt(runner.folder / "long_windows.csv", table, delimiter=",", fmt="%.6g",
               header="window_start_ns,dj_pp_ps,spur_dbc,vctrl_v,locked", comments="")
    return {
        "window_dj_pp_ps":  rows[0][1]["dj_pp_ps"],
        "window_spur_dbc":  rows[0][1]["spur_dbc"],
        "settled_dj_pp_ps": rows[-1][1]["dj_pp_ps"],
        "settled_spur_dbc": rows[-1][1]["spur_dbc"],
        "long_locked":      int(all(found["locked"] for _, found in rows)),
        "slow_tau_us":      tau * 1e6,
        "long_us":          (stop - start) * 1e6,
        "start_confirmed":  status["confirmed"],
    }


def main():
    options = sys.argv[1:]
    if options not in ([], ["--transistor"], ["--low"], ["--long"]):
        raise SystemExit(f"usage: loop.py [--transistor | --low | --long], not {' '.join(options)}")
    env = environment()
    os.environ[ngspice.POOL_VARIABLE] = ngspice.LEAD_POOL
    if env["SIGNOFF_CORNER"] not in CORNERS:
        raise SimulationError(f"the loop run is brought up at {', '.join(CORNERS)} only, "
                              f"not at {env['SIGNOFF_CORNER']}")
    runner = Runner(env)
    model = fitted(env, runner)
    if options in (["--low"], ["--long"]):
        found = (low_rate if options == ["--low"] else long_run)(env, runner, model)
    elif options == ["--transistor"]:
        found = transistor_run(env, runner, model)
    else:
        found = substitute(env, runner, model)
    loopcheck.print_figures(found | {"cpu_s": runner.cpu})
    return 0


def transistor_run(env, runner, model):
    """The whole loop on transistors: the settled lock and one measured run."""
    vdd = env["vdd"]
    model, lock, plan, status, tau = lock_in(env, runner, model)
    rate = lock.rate
    placed = status["placed"]

    # measured run: one deck from the settled preset with a phase error, the
    # reference step after the window and the supply ripple after the step
    start = lock.start() + PHASE_ERROR
    window_start, window_end, step_time, ripple_start, ripple_end, stop = \
        measured_times(start, rate)
    text = deck(env, rate, plan["band"], plan["code"], lock.preset(start, plan), start, stop,
                ripple=ripple_start)
    final = runner.run("final", stepped(text, start, rate, stop, step_time))
    figures, details = loopcheck.analyse(final / "loop.raw", window_start, window_end, vdd,
                                         supply="vvdd")
    plot = rawfile.last(final / "loop.raw")
    first, _, _, _ = free_error(plot, vdd, START_CYCLES, model.loop.injection, rate)
    start_error = 100 * abs(first.mean() - plan["eps"])
    figures["start_error_pct"] = start_error
    figures["vctrl_kick_mv"] = 1e3 * loopcheck.kick(plot.time, plot["v(vctrl)"],
                                                    edges(plot, "refclk", vdd),
                                                    window_start, window_end)
    figures["dj_model_ps"] = plan["dj"] * 1e12
    figures |= settle_figures(plot, vdd, model, rate, tau, window_start, window_end)
    figures |= alignment_figures(plot, vdd, rate, window_start, window_end)
    figures |= lockcode_figures(plot, vdd, env["SIGNOFF_CORNER"], window_start, window_end)
    figures |= step_figures(plot, vdd, model, rate, step_time, runner.folder)
    rows = detector_rows(plot, vdd, rate, stop=ripple_start)[READ_SKIP:]
    window_rows = [row for row in rows if window_start <= row["pulse"] <= window_end]
    figures |= detector_figures(rows, window_rows, placed)
    figures["start_confirmed"] = status["confirmed"]
    return ripple_and_start(figures, final, vdd, ripple_start, ripple_end, start_error, status,
                            "locked")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
