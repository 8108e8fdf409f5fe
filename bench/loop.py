# ------------------------------------------------------------------------------
# loop.py  closed loop on transistors at one corner
# ------------------------------------------------------------------------------
"""Whole raiclk core on transistors, started from the model's equilibrium.

Run by signoff as the loop bench and by `make loop CORNER=...`. The fitted
model predicts the equilibrium. A capture run puts the ring on an injection
lock point and the divider in its running state, and the preset is built from
it so that div8 sits where the model puts it. Ten reference cycles from that
preset read the ring's free-running error, which corrects the filter presets.
The measured run then starts once from the corrected preset with a phase
error and runs to its end at the loop's step with nothing changed.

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

from model import loopcheck, measure, rawfile, ring_tune  # noqa: E402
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
CHECK_SKIP = 2
PHASE_ERROR = 50e-12
SETTLE_CYCLES = 16
STRETCH_CYCLES = 10
WINDOW_CYCLES = 20
START_CYCLES = (2, 8)
START_ERROR_LIMIT = 0.05

PROBES = ["refclk", "pdref", "div8", "vctrl", "amp_out", "xcore.vref", "xcore.xfilt.x",
          "xcore.inj", "xcore.s2p", "xcore.s2n", *loopcheck.OUTPUTS]
DIVIDER = ("xcore.xdiv.", "div4", "div8", "xcore.div8_b")

# Left out of a preset, so that the initial operating point solves them: the
# amplifier and the centring DAC are held in a capture run, and their released
# state follows from the detector output and the code.
SOLVED = ("xcore.xamp.", "amp_out", "xcore.xdac.", "xcore.vref")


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


def preset_lines(initial):
    items = [f"v({node})={value:.9g}" for node, value in sorted(initial.items())]
    return [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


def deck(env, rate, band, code, initial, start, stop, hold=0, inject=1, snapshot=False,
         record=0.0):
    lines = [
        f"raiclk closed loop on transistors at {rate.fref / 1e6:g} MHz",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {STDCELLS}",
        ring_tune.ring_include(env["SIGNOFF_NETLIST"]),
        f".include {ROOT / 'spice' / 'div8.spice'}",
        f".include {ROOT / 'spice' / 'raiclk_core.spice'}",
        "",
        "* supply",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "",
        "* reference from 50 ohm",
        source(start, rate),
        "rsource source ref_in 50",
        "",
        "* codes and enables from tie-off cells",
    ]
    lines += [tie(f"band{bit}", (band >> bit) & 1) for bit in range(6)]
    lines += [tie(f"code{bit}", (code >> bit) & 1) for bit in range(6)]
    lines += [tie("bias_en", 1), tie("ftl_hold", hold), tie("inj_en", inject), ""]

    lines += [
        "* core",
        "xcore vdd vss ref_in band0 band1 band2 band3 band4 band5 code0 code1 code2 code3 code4 code5",
        "+ bias_en ftl_hold inj_en clk0 clk90 clk180 clk270 div4 refclk",
        "+ ctrl_lo ctrl_hi ctrl_up vctrl amp_out pdref div8 div2 pol3 raiclk_core",
        "",
        "* loads",
    ]
    lines += [f"cload_{output} {output} 0 {LOAD}" for output in loopcheck.OUTPUTS]
    lines += [f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__inv_1"
              for net in ("div4", "div2", "pol3", "refclk", "ctrl_lo", "ctrl_hi", "ctrl_up")]
    lines += ["", "* preset", *preset_lines(initial)]

    # A snapshot run keeps every node over its last stretch, from which the
    # next preset is taken.
    probes = " ".join(f"v({node})" for node in PROBES)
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

    def run(self, name, text):
        folder = self.folder / name
        _, cpu = run(text, "loop", folder)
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
    first, last = cycles
    if errors.size < last:
        raise SimulationError(f"{errors.size} pulse intervals in the run, {last} needed")
    return errors[first:last], levels[first:last], phases[first:last]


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
                "node": found["node"], "detector_deg": np.degrees(lag) % 360,
                "detector_v": output, "eps": found["error"], "dj": found["dj"]}

    def correct(self, error, vctrl):
        """Equilibrium of the model whose ring shows error at vctrl."""
        code = self.prediction["code"]
        self.loop = self.loop.with_offset(error, vctrl)
        self.prediction = self.loop.predict(start_code=code)
        return self.equilibrium()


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
        angle = detector_angle(plot, self.vdd, record, self.rate)
        self.counts, self.flip, error = placement(angle, plan["detector_deg"])
        self.say("capture_detector_deg", angle, ".5g")
        self.say("placement_counts", self.counts, "d")
        self.say("placement_flip", self.flip, "d")
        self.say("placement_error_deg", error, ".4g")
        return plan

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
        common = 0.5 * (state["xcore.pd_p"] + state["xcore.pd_n"])
        state |= {"vctrl": plan["vctrl"], "xcore.xfilt.x": plan["node"],
                  "xcore.pd_p": common + plan["detector_v"] / 2,
                  "xcore.pd_n": common - plan["detector_v"] / 2}
        return state

    def check(self):
        """Ten cycles started in lock: count, free-running error and vctrl."""
        start = self.flip * self.rate.t0 / 2
        folder = self.run("check", deck(self.env, self.rate, self.plan["band"],
                                        self.plan["code"], self.preset(start, self.plan), start,
                                        start + CHECK_CYCLES * self.rate.tref + self.rate.t0))
        plot = rawfile.last(folder / "loop.raw")
        errors, levels, phases = free_error(plot, self.vdd, (CHECK_SKIP, CHECK_CYCLES - 1),
                                            self.model.loop.injection, self.rate)
        step = loopcheck.in_step(edges(plot, "refclk", self.vdd), edges(plot, "clk0", self.vdd),
                                 edges(plot, "div8", self.vdd), RATIO)
        self.say("check_phase_t0", phases.mean(), ".4g")
        self.say("check_eps_pct", 100 * errors.mean(), ".4g")
        self.say("check_vctrl_v", levels.mean())
        self.say("check_detector_deg", detector_angle(plot, self.vdd, plot.time[-1]
                                                      - 3 * self.rate.tref, self.rate), ".5g")
        return errors.mean(), levels.mean(), step


def lock_in(env, runner, model=None):
    """Fitted model, the lock placed on the core at 100 MHz and the corrected plan."""
    model = model or fitted(env, runner)
    lock = Lock(env, runner, model, Rate(FREF))
    lock.settle()

    # ten cycles in lock read the free-running error, which corrects the model
    error, level, _ = lock.check()
    plan = model.correct(error, level)
    print(f"vctrl_preset_v = {plan['vctrl']:.6g}")
    print(f"node_preset_v = {plan['node']:.6g}")
    print(f"vref_code_final = {plan['code']}")
    return model, lock, plan


def fitted(env, runner):
    """The model fitted at 100 MHz."""
    model = Plan(env, runner.folder / "fit")
    runner.cpu += model.cpu
    print(f"fit_cpu_s = {model.cpu:.1f}")
    return model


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
    error, _, step = low_lock.check()
    return {
        "lock500_count_ok": step["in_step"],
        "lock500_clock_slips": step["clock_slips"],
        "lock500_divider_move_deg": step["divider_move"] * 360 / low_lock.rate.tref,
        "lock500_eps_pct": 100 * error,
        "lock500_preset_eps_pct": 100 * preset["eps"],
        "lock500_sign_ok": int(np.sign(error) == np.sign(preset["eps"]) != 0),
    }


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main():
    options = sys.argv[1:]
    if options not in ([], ["--low"]):
        raise SystemExit(f"usage: loop.py [--low], not {' '.join(options)}")
    env = environment()
    vdd = env["vdd"]
    if env["SIGNOFF_CORNER"] not in CORNERS:
        raise SimulationError(f"the loop run is brought up at {', '.join(CORNERS)} only, "
                              f"not at {env['SIGNOFF_CORNER']}")
    runner = Runner(env)
    model = fitted(env, runner)
    if options:
        loopcheck.print_figures(low_rate(env, runner, model) | {"cpu_s": runner.cpu})
        return 0
    model, lock, plan = lock_in(env, runner, model)
    rate = lock.rate

    # measured run: one deck from the corrected preset with a phase error
    start = lock.flip * rate.t0 / 2 + PHASE_ERROR
    window_start = start + (SETTLE_CYCLES + STRETCH_CYCLES) * rate.tref - rate.t0
    window_end = window_start + WINDOW_CYCLES * rate.tref
    final = runner.run("final", deck(env, rate, plan["band"], plan["code"],
                                     lock.preset(start, plan), start, window_end + 2 * rate.t0))
    figures, details = loopcheck.analyse(final / "loop.raw", window_start, window_end, vdd,
                                         supply="vvdd")
    plot = rawfile.last(final / "loop.raw")
    first, _, _ = free_error(plot, vdd, START_CYCLES, model.loop.injection, rate)
    start_error = 100 * abs(first.mean() - plan["eps"])
    figures["start_error_pct"] = start_error
    figures["vctrl_kick_mv"] = 1e3 * loopcheck.kick(plot.time, plot["v(vctrl)"],
                                                    edges(plot, "refclk", vdd),
                                                    window_start, window_end)
    figures["dj_model_ps"] = plan["dj"] * 1e12
    if start_error > START_ERROR_LIMIT:
        figures["locked"] = 0
    loopcheck.print_figures(figures | {"cpu_s": runner.cpu})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
