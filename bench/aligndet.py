#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# aligndet.py  alignment detector on the injected ring
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import aligndet, mismatch, prc, rawfile, ring_tune  # noqa: E402
from model.ngspice import SimulationError, environment, run  # noqa: E402
from model.ring_tune import LOOP_STEP  # noqa: E402

# ------------------------------------------------------------------------------
# operating point and run plan
# ------------------------------------------------------------------------------
FREF        = 100e6
TREF        = 1 / FREF
RATIO       = 8
TARGET      = RATIO * FREF
ERRORS      = (-0.1, -0.05, -0.02, 0.02, 0.05, 0.1)    # free-running error, %
BAND_HINTS  = {"tt": 14, "ss": 8, "ff": 22}          # ring bench's 800 MHz bands
LEAD        = 200e-12
WARM_COARSE = 300e-9     # refbuf's coupling settles with about 140 ns
WARM_FINE   = 40e-9
FIRST_CYCLES   = 16      # lock-in of the first error
SEGMENT        = 20      # cycles at each error
SETTLE         = 8       # cycles after a vctrl step before the first reading
RECOVER        = 9       # cycles from the first gated cycle to the second normal one
SWITCH         = 5e-9    # controls change this long after a reference edge
DECIDE_AT      = 3e-9
DECIDE_LENGTH  = 4e-9
HELD_AT        = 2e-9    # hold nodes read before decide rises
READ_AT        = 8e-9    # align_up read after decide
BIAS_SKIP      = 6e-9    # crossings of the ring used for extrapolation start here after a pulse
FREE_SKIP      = 2e-9    # period of the gated cycle read from here on
TEMPLATE       = 3       # steady cycles ahead of a reading for the spur template
SPUR_CYCLES    = 64
WIRE           = 3e-15   # estimated route from s2p and s2n to the detector
CURRENT_FROM   = 40e-9
CAPTURE_AFTER  = 125e-12  # the core's lock-point flops capture about this long after the strobe falls

# mismatch replay
SEEDS        = range(1, 21)
REPLAY_CYCLE = 3e-9
REPLAY_START = 1e-9
REPLAY_AHEAD = 0.5e-9    # recorded window starts this long before the strobe
REPLAY_SPAN  = 1.2e-9
REPLAY_OHM   = 1000      # stands for the ring stage's output resistance
SHIFTS       = np.arange(-4.0, 4.01, 0.5) * 1e-12

NODES = ("s2p", "s2n", "inj", "strobe", "xdet.hap", "xdet.han", "xdet.hbp", "xdet.hbn",
         "align_up", "out_s3p")


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def control(name, initial, changes, vdd, stop, edge=100e-12):
    """A logic input of the detector, from a standard-cell inverter as the logic drives it.

    The source is the inverter's input, so it holds the complement of each level.
    """
    state = 1 - initial
    points = [(0.0, state * vdd)]
    for time, level in sorted(changes):
        if 1 - level != state:
            points += [(time, state * vdd), (time + edge, (1 - level) * vdd)]
            state = 1 - level
    points.append((stop, state * vdd))
    return [f"v{name}_b {name}_b 0 pwl({pwl(points)})",
            f"x{name}   {name}_b 0 0 vddref vddref {name} sky130_fd_sc_hd__inv_1"]


def deck(env, code, vctrl_points, edges, stop, step, controls, initial=None, name="run",
         snapshot=False, saved=NODES):
    vdd = env["vdd"]
    lines = [
        f"* alignment detector run {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {prc.STDCELLS}",
        ring_tune.ring_include(env["SIGNOFF_NETLIST"]),
        "",
        "* supplies",
        f"vsupply  vdd     0  {vdd}",
        f"vbuffer  vddbuf  0  {vdd}",
        f"vbias    vddbias 0  {vdd}",
        f"vrefpath vddref  0  {vdd}",
        f"vdetect  vdddet  0  {vdd}",
        "",
        "* nbias as the bias cell makes it",
        f"ibias    vddbias nbias {ring_tune.BIAS_UNITS * ring_tune.BIAS_UNIT_CURRENT:.6g}",
        "xunit    nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58"
        f" pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult={ring_tune.BIAS_UNITS}"
        f" m={ring_tune.BIAS_UNITS}",
        "",
        "* control and band bits through 1 kohm",
        f"vcontrol vctrl_src 0 pwl({pwl(vctrl_points)})",
        "rcontrol vctrl_src vctrl 1k",
    ]
    for bit in range(6):
        level = vdd if (code >> bit) & 1 else 0.0
        lines += [f"vbit{bit}    b{bit}_src 0 {level}", f"rbit{bit}    b{bit}_src b{bit} 1k"]

    lines += [
        "",
        "* reference from a 50 ohm generator through the reference buffer",
        f"vgen     gen 0 pwl({pwl(prc.reference_points(edges, prc.highs(edges, stop), vdd, stop))})",
        f"rgen     gen ref_in {prc.SOURCE_OHM}",
        "xrefbuf  vddref 0 ref_in refclk refbuf",
        "xpdref   vddref 0 refclk pdref pdref_b pdref",
        "cpdref   pdref   0 5f",
        "cpdrefb  pdref_b 0 5f",
        "",
        "* injection pulse, and the always-enabled copy that times the detector",
        "xpulse   vddref 0 refclk inj_en inj pulsegen",
        "xstrobe  vddref 0 refclk vddref strobe pulsegen",
        "xstrobeload 0 0 strobe 0 inj_switch",
        "",
        "* logic inputs",
    ]
    for signal, (level, changes) in controls.items():
        lines += control(signal, level, changes, vdd, stop)
    lines += [
        "",
        "* detector with its estimated route",
        "xdet     vdddet 0 s2p s2n strobe sample_a sample_b decide align_up aligndet",
        f"cwdetp   s2p 0 {WIRE:.3g}",
        f"cwdetn   s2n 0 {WIRE:.3g}",
        "xload    align_up 0 0 vddref vddref align_load sky130_fd_sc_hd__inv_1",
        "",
    ]
    lines += ring_tune.ring_lines()

    lines += ["", "* initial state"]
    if initial is None:
        lines.append(f".ic v(s1p)=1.0 v(s1n)=0.8 v(xpdref.vservo)={vdd / 2:.4f} v(xrefbuf.x)=0")
    else:
        items = [f"v({node})={value:.9g}" for node, value in initial.items()]
        lines += [".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]
    vectors = " ".join(f"v({node})" for node in saved) + " i(vdetect)"
    lines += [
        "",
        ".options method=trap klu",
        f".tran {step:.4g} {stop:.9g} 0 {step:.4g}",
        ".control",
        "save all" if snapshot else f"save {vectors}",
        "run",
        "set filetype=binary",
        f"write {name}.raw {vectors}",
    ]
    if snapshot:
        lines.append(f"write {name}_state.raw all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


SOURCE_NODES = prc.SOURCE_NODES | {"vdddet"} | \
    {f"{signal}_b" for signal in ("inj_en", "sample_a", "sample_b", "decide")}


def snapshot(path):
    plot = rawfile.last(path)
    state = {}
    for vector in plot.names[1:]:
        if vector.startswith("v(") and vector.endswith(")") and "#" not in vector:
            if vector[2:-1] not in SOURCE_NODES:
                state[vector[2:-1]] = float(plot[vector][-1])
    if "s1p" not in state:
        raise SimulationError(f"{path}: holds no ring state")
    return state


# ------------------------------------------------------------------------------
# plan of the measured run
# ------------------------------------------------------------------------------
class Plan:
    """Reference cycles of the measured run: one segment of readings per error."""

    def __init__(self, count):
        self.segments = []
        for index in range(count):
            start = FIRST_CYCLES - SETTLE + index * SEGMENT
            self.segments.append({"start": start,
                                  "readings": [(start + SETTLE, start + SETTLE + 1, 0),
                                               (start + SETTLE + RECOVER,
                                                start + SETTLE + RECOVER + 1, 1)]})
        self.cycles = self.segments[-1]["start"] + SEGMENT
        self.edges = [LEAD + cycle * TREF for cycle in range(self.cycles)]
        self.stop = self.edges[-1] + READ_AT + 1e-9

    def controls(self):
        changes = {"inj_en": [], "sample_a": [], "sample_b": [], "decide": []}
        for segment in self.segments:
            for normal, gated, chop in segment["readings"]:
                first, second = ("sample_a", "sample_b") if chop == 0 else ("sample_b", "sample_a")
                changes[first] += [(self.edges[normal - 1] + SWITCH, 1),
                                   (self.edges[normal] + SWITCH, 0)]
                changes[second] += [(self.edges[gated - 1] + SWITCH, 1),
                                    (self.edges[gated] + SWITCH, 0)]
                changes["inj_en"] += [(self.edges[gated - 1] + SWITCH, 0),
                                      (self.edges[gated] + SWITCH, 1)]
                changes["decide"] += [(self.edges[gated + 1] + DECIDE_AT, 1),
                                      (self.edges[gated + 1] + DECIDE_AT + DECIDE_LENGTH, 0)]
        return {name: (int(name == "inj_en"), sorted(items)) for name, items in changes.items()}

    def vctrl(self, values):
        points = [(0.0, values[0])]
        for segment, value, previous in zip(self.segments[1:], values[1:], values[:-1]):
            moment = self.edges[segment["start"] - 1] + SWITCH
            points += [(moment, previous), (moment + 100e-12, value)]
        points.append((self.stop, values[-1]))
        return points


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------
def pulse_starts(plot, node, vdd):
    return aligndet_edges(plot, node, vdd, "rise"), aligndet_edges(plot, node, vdd, "fall")


def aligndet_edges(plot, node, vdd, sense):
    from model.measure import crossings
    return crossings(plot.time, plot[f"v({node})"], vdd / 2, sense)


def near(times, moment, window=2e-9):
    found = times[(times > moment) & (times < moment + window)]
    if found.size == 0:
        raise SimulationError(f"no edge within {window * 1e9:.0f} ns after {moment:.6g} s")
    return float(found[0])


def read(plot, plan, vdd):
    """Figures of every reading: correction, first-edge shifts, held difference, decision."""
    times, senses = aligndet.crossings(plot.time, plot["v(s2p)"] - plot["v(s2n)"])
    strobes = aligndet_edges(plot, "strobe", vdd, "rise")
    strobe_falls = aligndet_edges(plot, "strobe", vdd, "fall")
    pulses = aligndet_edges(plot, "inj", vdd, "rise")
    rows = []
    for segment in plan.segments:
        for normal, gated, chop in segment["readings"]:
            start_normal = near(pulses, plan.edges[normal])
            start_gated = near(strobes, plan.edges[gated])
            if np.any((pulses > plan.edges[gated]) & (pulses < plan.edges[gated] + 2e-9)):
                raise SimulationError(f"cycle {gated} was to be gated but holds a pulse")
            previous = near(pulses, plan.edges[normal - 1])
            next_start = near(pulses, plan.edges[gated + 1])
            period = aligndet.free_period(times, senses, start_gated + FREE_SKIP,
                                          next_start - 0.1e-9)
            _, sense, shift = aligndet.first_edge(times, senses, start_normal, period,
                                                  previous + BIAS_SKIP)
            _, gated_sense, gated_shift = aligndet.first_edge(times, senses, start_gated,
                                                              period, start_normal + BIAS_SKIP)
            if gated_sense != sense:
                raise SimulationError("the first crossing changed sense between the cycles")
            normal_cross = times[times > start_normal][0]
            gated_cross = times[times > start_gated][0]

            moment = plan.edges[gated + 1] + HELD_AT
            held = {node: float(np.interp(moment, plot.time, plot[f"v(xdet.{node})"]))
                    for node in ("hap", "han", "hbp", "hbn")}
            pair_a = held["hap"] - held["han"]
            pair_b = held["hbp"] - held["hbn"]
            difference = pair_a - pair_b if chop == 0 else pair_b - pair_a
            decision = int(np.interp(plan.edges[gated + 1] + READ_AT, plot.time,
                                     plot["v(align_up)"]) > vdd / 2)
            instant = near(strobe_falls, plan.edges[gated])
            rows.append({
                "chop": chop, "normal": normal, "gated": gated,
                "period": period,
                "correction": aligndet.correction(TREF, period),
                "first_edge": shift,
                "direct": normal_cross - (gated_cross - TREF),
                "gated_check": gated_shift,
                "sense": sense,
                "difference": difference,
                "decision": decision,
                "instant": instant - gated_cross,
                "pol3": int(np.interp(instant + CAPTURE_AFTER, plot.time, plot["v(out_s3p)"])
                            > vdd / 2),
            })
    return rows, times, senses


def spur(times, senses, plan, segment):
    """Sub-reference spur of one gated cycle in SPUR_CYCLES, from the ring's
    rising crossings over the first reading and its recovery."""
    normal = segment["readings"][0][0]
    rising = times[senses > 0]

    # Each cycle's window starts half a ring period before a steady crossing,
    # so that no crossing sits on its boundary.
    steady = rising[rising > plan.edges[normal - TEMPLATE]][0] - plan.edges[normal - TEMPLATE]
    lead = steady - 0.5 * TREF / RATIO

    def cycle_edges(cycle):
        begin = plan.edges[cycle] + lead
        found = rising[(rising >= begin) & (rising < begin + TREF)]
        if found.size != RATIO:
            raise SimulationError(f"cycle {cycle} holds {found.size} rising crossings")
        return found - begin

    template = np.mean([cycle_edges(cycle) for cycle in range(normal - TEMPLATE, normal)], axis=0)
    edges, deviations = [], []
    for cycle in range(normal, normal + RECOVER):
        found = cycle_edges(cycle)
        edges += list(found + plan.edges[cycle])
        deviations += list(found - template)
    return aligndet.spur_dbc(np.array(edges), np.array(deviations), TREF, TARGET, SPUR_CYCLES)


# ------------------------------------------------------------------------------
# load and supply current
# ------------------------------------------------------------------------------
def load_deck(env, tracking):
    vdd = env["vdd"]
    on = vdd if tracking else 0.0
    return "\n".join([
        "* alignment detector load on s2p",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f"vdd  vdd 0 {vdd}",
        f"vp   s2p 0 dc {vdd / 2} ac 1",
        f"vn   s2n 0 dc {vdd / 2}",
        f"vst  strobe 0 {on}",
        f"vsa  sample_a 0 {on}",
        "vsb  sample_b 0 0",
        "vdc  decide 0 0",
        "xdet vdd 0 s2p s2n strobe sample_a sample_b decide align_up aligndet",
        ".options klu",
        ".ac lin 1 800meg 800meg",
        ".control",
        "run",
        "let c = -imag(i(vp)) / (2 * pi * 800e6)",
        "print c",
        ".endc",
        ".end",
    ]) + "\n"


def load_ff(env, folder, tracking):
    name = "load_track" if tracking else "load_idle"
    text, cpu = run(load_deck(env, tracking), name, folder)
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "0" and words[1].startswith("8"):
            return float(words[2]) * 1e15, cpu
        if len(words) >= 2 and words[0] == "c" and words[1] == "=":
            return float(words[2]) * 1e15, cpu
    raise SimulationError(f"{name}: no capacitance printed")


# ------------------------------------------------------------------------------
# mismatch replay
# ------------------------------------------------------------------------------
def recorded(plot, moment):
    """s2p, s2n and strobe around the strobe that rises at moment."""
    inside = (plot.time >= moment - REPLAY_AHEAD) & (plot.time <= moment - REPLAY_AHEAD
                                                       + REPLAY_SPAN)
    if np.count_nonzero(inside) < 50:
        raise SimulationError("too few points in the recorded window")
    time = plot.time[inside] - (moment - REPLAY_AHEAD)
    return {node: (time, plot[f"v({node})"][inside]) for node in ("s2p", "s2n", "strobe")}


def replay_deck(env, header, window, name):
    vdd = env["vdd"]
    readings = [(shift, chop) for chop in (0, 1) for shift in SHIFTS]
    cycles = 3 * len(readings)
    stop = REPLAY_START + cycles * REPLAY_CYCLE
    waves = {node: [(0.0, float(window[node][1][0]))] for node in window}
    changes = {"sample_a": [], "sample_b": [], "decide": []}
    for index, (shift, chop) in enumerate(readings):
        for offset, role in enumerate(("normal", "gated", None)):
            begin = REPLAY_START + (3 * index + offset) * REPLAY_CYCLE
            if role is None:
                changes["decide"] += [(begin + 0.8e-9, 1), (begin + 2.0e-9, 0)]
                continue
            delay = shift if role == "normal" else 0.0
            for node in ("s2p", "s2n", "strobe"):
                time, values = window[node]
                moved = delay if node != "strobe" else 0.0
                waves[node] += [(begin + t + moved, float(v)) for t, v in
                                zip(time[::2], values[::2])]
            pair = "sample_a" if (role == "normal") == (chop == 0) else "sample_b"
            changes[pair] += [(begin - 0.3e-9, 1), (begin + REPLAY_SPAN + 0.1e-9, 0)]
    for node in waves:
        waves[node].append((stop, waves[node][-1][1]))
        times = np.array([t for t, _ in waves[node]])
        keep = np.concatenate(([True], np.diff(times) > 1e-15))
        waves[node] = [item for item, good in zip(waves[node], keep) if good]

    lines = [
        f"* alignment detector replay {name}",
        f".include {header}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {prc.STDCELLS}",
        f"vdd      vdd    0 {vdd}",
        f"vddref   vddref 0 {vdd}",
        f"vwavep   wavep  0 pwl({pwl(waves['s2p'])})",
        f"vwaven   waven  0 pwl({pwl(waves['s2n'])})",
        f"vwaves   waves  0 pwl({pwl(waves['strobe'])})",
        f"rwavep   wavep  s2p {REPLAY_OHM}",
        f"rwaven   waven  s2n {REPLAY_OHM}",
        "rwaves   waves  strobe 100",
        "cstrobe  strobe 0 3f",
    ]
    for signal, items in changes.items():
        lines += control(signal, 0, items, vdd, stop)
    lines += [
        "xdet     vdd 0 s2p s2n strobe sample_a sample_b decide align_up aligndet",
        "xload    align_up 0 0 vddref vddref align_load sky130_fd_sc_hd__inv_1",
        ".options method=trap klu",
        f".tran {LOOP_STEP:.4g} {stop:.9g} 0 {LOOP_STEP:.4g}",
        ".control",
        "save v(align_up)",
        "run",
        "set filetype=binary",
        f"write {name}.raw v(align_up)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", readings


def replay(env, folder, header, window, name):
    text, readings = replay_deck(env, header, window, name)
    _, cpu = run(text, name, folder)
    plot = rawfile.last(Path(folder) / f"{name}.raw")
    decisions = {0: [], 1: []}
    for index, (shift, chop) in enumerate(readings):
        moment = REPLAY_START + (3 * index + 2) * REPLAY_CYCLE + 1.9e-9
        decisions[chop].append(int(np.interp(moment, plot.time, plot["v(align_up)"])
                                   > env["vdd"] / 2))
    flips = [aligndet.flip(SHIFTS, np.array(decisions[chop])) for chop in (0, 1)]
    return flips, cpu


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd, corner = env["vdd"], env["SIGNOFF_CORNER"]
    cpu = 0.0

    # 800 MHz point of the bare ring
    point = ring_tune.tune(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, TARGET, vdd,
                           code=BAND_HINTS.get(corner))
    cpu += point["cpu"]
    code, kvco = point["code"], point["kvco"]
    print(f"band = {code}")
    print(f"vctrl_tuned_v = {point['vctrl']:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")

    # free-running ring with the detector in place, pulse off
    warm_edges = [LEAD + k * TREF for k in range(int(round(WARM_COARSE / TREF)))]
    warm_stop = WARM_COARSE
    off = {name: (0, []) for name in ("inj_en", "sample_a", "sample_b", "decide")}
    text = deck(env, code, [(0.0, point["vctrl"]), (warm_stop, point["vctrl"])], warm_edges,
                warm_stop, 4 * LOOP_STEP, off, name="warm", snapshot=True)
    _, spent = run(text, "warm", folder)
    cpu += spent
    state = snapshot(folder / "warm_state.raw")
    fine_edges = [LEAD + k * TREF for k in range(int(round(WARM_FINE / TREF)))]
    text = deck(env, code, [(0.0, point["vctrl"]), (WARM_FINE, point["vctrl"])], fine_edges,
                WARM_FINE, LOOP_STEP, off, initial=state, name="fine", snapshot=True)
    _, spent = run(text, "fine", folder)
    cpu += spent
    state = snapshot(folder / "fine_state.raw")
    plot = rawfile.last(folder / "fine.raw")
    times, senses = aligndet.crossings(plot.time, plot["v(s2p)"] - plot["v(s2n)"])
    period = aligndet.free_period(times, senses, 10e-9, WARM_FINE)
    frequency = 1 / period
    print(f"free_mhz = {frequency / 1e6:.3f}")

    # measured run: one segment of two chopped readings per error
    plan = Plan(len(ERRORS))
    values = [point["vctrl"] + (TARGET * (1 + error / 100) - frequency) / kvco
              for error in ERRORS]
    text = deck(env, code, plan.vctrl(values), plan.edges, plan.stop, LOOP_STEP, plan.controls(),
                initial=state, name="readings")
    _, spent = run(text, "readings", folder)
    cpu += spent
    plot = rawfile.last(folder / "readings.raw")
    rows, times, senses = read(plot, plan, vdd)

    # figures of every error
    table = []
    for index, error in enumerate(ERRORS):
        pair = rows[2 * index: 2 * index + 2]
        mean = {key: float(np.mean([row[key] for row in pair]))
                for key in ("correction", "first_edge", "direct", "difference", "gated_check",
                            "instant")}
        level, offset = spur(times, senses, plan, plan.segments[index])
        label = f"{error:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")
        print(f"vctrl_v_{label} = {values[index]:.5f}")
        print(f"eps_pct_{label} = {100 * mean['correction'] / (RATIO * pair[0]['period']):.4f}")
        print(f"correction_ps_{label} = {mean['correction'] * 1e12:.3f}")
        print(f"first_edge_ps_{label} = {mean['first_edge'] * 1e12:.3f}")
        print(f"first_edge_direct_ps_{label} = {mean['direct'] * 1e12:.3f}")
        print(f"gated_check_ps_{label} = {mean['gated_check'] * 1e12:.3f}")
        for row in pair:
            print(f"held_mv_{label}_chop{row['chop']} = {row['difference'] * 1e3:.3f}")
            print(f"align_up_{label}_chop{row['chop']} = {row['decision']}")
        print(f"instant_ps_{label} = {mean['instant'] * 1e12:.1f}")
        print(f"spur_dbc_{label} = {level:.2f}")
        table.append((mean["correction"], mean["first_edge"], mean["difference"], level,
                      pair[0]["sense"], pair[0]["pol3"], index))
    print(f"first_sense = {table[0][4]}")
    print(f"pol3_at_instant = {table[0][5]}")

    # null of the chopped pair
    table.sort()
    corrections = np.array([row[0] for row in table])
    shifts = np.array([row[1] for row in table])
    differences = np.array([row[2] for row in table])
    null_correction, bracketed = aligndet.null_or_line(corrections, differences)
    null_first = float(np.polyval(np.polyfit(corrections, shifts, 1), null_correction)) \
        if not bracketed else aligndet.at(corrections, shifts, null_correction)
    print(f"null_bracketed = {int(bracketed)}")
    slope = np.polyfit(shifts, differences, 1)[0]
    print(f"held_mv_per_ps = {slope * 1e-9:.3f}")
    print(f"null_correction_ps = {null_correction * 1e12:.3f}")
    print(f"null_first_edge_ps = {null_first * 1e12:.3f}")
    print(f"first_edge_zero_correction_ps = "
          f"{aligndet.null_or_line(corrections, shifts)[0] * 1e12:.3f}")
    nearest = int(np.argmin(np.abs(corrections - null_correction)))
    print(f"spur_dbc_near_null = {table[nearest][3]:.2f}")
    print(f"spur_dbc_worst = {max(row[3] for row in table):.2f}")

    # supply current and load
    current = -aligndet_current(plot, CURRENT_FROM)
    print(f"supply_ua = {current * 1e6:.3f}")
    idle, spent = load_ff(env, folder, False)
    cpu += spent
    tracking, spent = load_ff(env, folder, True)
    cpu += spent
    print(f"load_idle_ff = {idle:.3f}")
    print(f"load_tracking_ff = {tracking:.3f}")
    print(f"load_route_ff = {WIRE * 1e15:.1f}")

    # offset over seeded mismatch samples, on a replay of the gated cycle
    if corner == "tt":
        reading = rows[2 * table[nearest][6]]
        window = recorded(plot, near(aligndet_edges(plot, "strobe", vdd, "rise"),
                                     plan.edges[reading["gated"]]))
        flips, spent = replay(env, folder, env["SIGNOFF_HEADER"], window, "replay")
        cpu += spent
        nominal = float(np.mean(flips))
        print(f"replay_null_ps = {nominal * 1e12:.3f}")
        text = Path(env["SIGNOFF_HEADER"]).read_text()
        chopped, single = [], []
        for seed in SEEDS:
            header = folder / f"header_seed{seed}.spice"
            header.write_text(mismatch.sample_header(text, seed))
            flips, spent = replay(env, folder, header, window, f"replay_seed{seed}")
            cpu += spent
            chopped.append(float(np.mean(flips)) - nominal)
            single.append(flips[0] - nominal)
        print(f"mc_samples = {len(chopped)}")
        print(f"offset_3sigma_ps = {3 * mismatch.sample_sigma(chopped) * 1e12:.3f}")
        print(f"offset_worst_ps = {aligndet.worst(chopped) * 1e12:.3f}")
        print(f"offset_unchopped_3sigma_ps = {3 * mismatch.sample_sigma(single) * 1e12:.3f}")
        print(f"offset_unchopped_worst_ps = {aligndet.worst(single) * 1e12:.3f}")

    print(f"cpu_s = {cpu:.1f}")


def aligndet_current(plot, start):
    inside = plot.time >= start
    time, current = plot.time[inside], plot["i(vdetect)"][inside]
    charge = np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2
    return float(charge / (time[-1] - time[0]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rawfile.RawFileError, mismatch.MismatchError, ValueError) as error:
        print(f"aligndet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
