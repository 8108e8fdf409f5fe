#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# aligndet.py  spacing comparator on the injected ring
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import aligndet, prc, rawfile, ring_tune  # noqa: E402
from model.measure import crossings as level_crossings  # noqa: E402
from model.ngspice import SimulationError, environment, run  # noqa: E402
from model.ring_tune import LOOP_STEP  # noqa: E402

# ------------------------------------------------------------------------------
# operating point and run plan
# ------------------------------------------------------------------------------
FREF        = 100e6
TREF        = 1 / FREF
RATIO       = 8
TARGET      = RATIO * FREF
LOW_FREF    = 62.5e6
LOW_BANDS   = {"tt": 39, "ss": 28, "ff": 58}     # bands the loop's search picks for 500 MHz
ERRORS      = (-0.1, -0.05, -0.02, 0.02, 0.05, 0.1)    # free-running error, %
BAND_HINTS  = {"tt": 14, "ss": 8, "ff": 22}          # ring bench's 800 MHz bands
LEAD        = 200e-12
WARM_COARSE = 300e-9     # refbuf's coupling and the sink's bias filter settle
WARM_FINE   = 40e-9
FIRST_CYCLES = 12        # lock-in of the first error
SEGMENT      = 9         # cycles at each error
READINGS     = 2         # readings at the end of each segment, one of each chop
LOCK_PHASE   = 0.33      # first pulse centre after a falling stage-2 crossing, in periods
CHOP_AT      = 0.3e-9    # chop changes this long after a reference edge, as from a flop
STEP_AT      = 0.5e-9    # vctrl steps this long after a segment's first edge
BIAS_SKIP    = 4.5e-9    # crossings from here after a pulse stand for the undisturbed ring
DECIDE_LEAD  = 30e-12    # held voltages read this long before q10 rises
DECIDE_WINDOW = 5e-9     # q10 rises within this after the pulse that closes the reading
READ_AFTER   = 2.5e-9    # late read this long after q10 rises; the latch settles within 1.3 ns
CURRENT_FROM = 40e-9

DETECTOR = "xdet vdddet 0 out_s2p out_s4p out_s2n out_s4n cappulse chop nbias late aligndet"
NODES = ("s2p", "s2n", "inj", "cappulse", "out_s2p", "out_s4n", "late",
         "xdet.capa", "xdet.capb", "xdet.q10", "xdet.chop_r", "xdet.sela_b", "xdet.selb_b",
         "xdet.pre_b")


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def control(name, initial, changes, vdd, stop, edge=100e-12):
    """A logic input from a standard-cell inverter, as the logic drives it.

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
        f"* spacing comparator run {name}",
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
        *ring_tune.bias_lines(),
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
        "* injection pulse, and the always-enabled copy that arms the detector",
        "xpulse   vddref 0 refclk inj_en inj pulsegen",
        "xcappulse vddref 0 refclk vddref cappulse pulsegen",
        "xcapgate 0 0 cappulse 0 inj_switch",
        "xcapdly  cappulse 0 0 vddref vddref capdly sky130_fd_sc_hd__clkdlybuf4s15_1",
        "cwcap    cappulse 0 3f",
        "",
        "* logic inputs",
    ]
    for signal, (level, changes) in controls.items():
        lines += control(signal, level, changes, vdd, stop)
    lines += [
        "",
        "* detector on the four clocks",
        DETECTOR,
        "xload    late 0 0 vddref vddref late_load sky130_fd_sc_hd__inv_1",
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


SOURCE_NODES = prc.SOURCE_NODES | {"vdddet"} | {f"{signal}_b" for signal in ("inj_en", "chop")}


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
    """Reference cycles of the measured run, pulses in every cycle, chop
    alternating from cycle to cycle, one segment per error."""

    def __init__(self, count, lead):
        self.starts = [0] + [FIRST_CYCLES + index * SEGMENT for index in range(count - 1)]
        self.cycles = FIRST_CYCLES + (count - 1) * SEGMENT
        self.edges = [lead + cycle * TREF for cycle in range(self.cycles)]
        self.stop = self.edges[-1] + TREF - 0.5e-9
        ends = self.starts[1:] + [self.cycles]
        # a reading armed in cycle n closes its second window in cycle n + 1
        self.readings = [list(range(end - 2 - READINGS, end - 2)) for end in ends]

    def chop(self, cycle):
        return cycle % 2

    def controls(self):
        changes = [(edge + CHOP_AT, self.chop(cycle)) for cycle, edge in enumerate(self.edges)]
        return {"inj_en": (1, []), "chop": (0, changes)}

    def vctrl(self, values):
        points = [(0.0, values[0])]
        for start, value, previous in zip(self.starts[1:], values[1:], values[:-1]):
            moment = self.edges[start] + STEP_AT
            points += [(moment, previous), (moment + 100e-12, value)]
        points.append((self.stop, values[-1]))
        return points


def lock_lead(times, senses, period, pulse_delay, stop):
    """First reference edge of the measured run that puts the pulse centre
    LOCK_PHASE periods after a falling stage-2 crossing, so that the ring takes
    the lock point of the core (the first stage-2 crossing after the pulse rises
    and clk0 follows the pulse)."""
    falling = times[senses < 0]
    if falling.size == 0:
        raise SimulationError("no falling stage-2 crossing in the warm run")
    target = falling[-1] - stop + LOCK_PHASE * period - pulse_delay
    lead = target % period
    while lead < LEAD:
        lead += period
    return lead


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------
def edges_of(plot, node, vdd, sense):
    return level_crossings(plot.time, plot[f"v({node})"], vdd / 2, sense)


def near(times, moment, window=2e-9):
    found = times[(times > moment) & (times < moment + window)]
    if found.size == 0:
        raise SimulationError(f"no edge within {window * 1e9:.0f} ns after {moment:.6g} s")
    return float(found[0])


def read(plot, plan, vdd):
    """Figures of every reading: correction, first-edge shift, spacings, held voltage, decision."""
    times, senses = aligndet.crossings(plot.time, plot["v(s2p)"] - plot["v(s2n)"])
    pulses = edges_of(plot, "inj", vdd, "rise")
    pulse_ends = edges_of(plot, "inj", vdd, "fall")
    clk0 = edges_of(plot, "out_s2p", vdd, "rise")
    clk270 = edges_of(plot, "out_s4n", vdd, "rise")
    decides = edges_of(plot, "xdet.q10", vdd, "rise")
    rows = []
    for segment, cycles in enumerate(plan.readings):
        for cycle in cycles:
            start = near(pulses, plan.edges[cycle])
            start_next = near(pulses, plan.edges[cycle + 1])
            centre_next = 0.5 * (start_next + near(pulse_ends, start_next))
            period = aligndet.free_period(times, senses, start + BIAS_SKIP, start_next - 0.1e-9)
            _, sense, shift = aligndet.first_edge(times, senses, start_next, period,
                                                  start + BIAS_SKIP)
            if sense != 1:
                raise SimulationError(f"cycle {cycle + 1}: the first stage-2 crossing after the "
                                      "pulse falls, so the ring sits on the other lock point")
            across = aligndet.spacing(clk270, clk0, start_next - 0.25 * period)
            undisturbed = aligndet.spacing(clk270, clk0, start + 3.75 * period)
            decide = near(decides, start_next, DECIDE_WINDOW)
            held_a = float(np.interp(decide - DECIDE_LEAD, plot.time, plot["v(xdet.capa)"]))
            held_b = float(np.interp(decide - DECIDE_LEAD, plot.time, plot["v(xdet.capb)"]))
            chop = int(np.interp(start + 4 * period, plot.time, plot["v(xdet.chop_r)"]) > vdd / 2)
            if chop != plan.chop(cycle):
                raise SimulationError(f"cycle {cycle}: the cell took chop {chop}, "
                                      f"the logic drove {plan.chop(cycle)}")
            late = int(np.interp(decide + READ_AFTER, plot.time, plot["v(late)"]) > vdd / 2)
            rows.append({
                "segment": segment, "cycle": cycle, "chop": chop,
                "period": period,
                "correction": aligndet.correction(TREF, period),
                "first_edge": shift,
                "spacing": across - undisturbed,
                "quad": aligndet.spacing_error_deg(across, TREF / RATIO),
                "held": aligndet.held(held_a, held_b, chop),
                "late": aligndet.decision(late, chop),
                "phase": aligndet.pulse_phase(times, senses, centre_next, period),
            })
    return rows


def precharge_clearance(plot, vdd):
    """Least time from a select switch opening to the precharge of sum turning
    on, and from the precharge turning off to a select switch closing."""
    opened = np.sort(np.concatenate([edges_of(plot, f"xdet.{node}", vdd, "rise")
                                     for node in ("sela_b", "selb_b")]))
    closed = np.sort(np.concatenate([edges_of(plot, f"xdet.{node}", vdd, "fall")
                                     for node in ("sela_b", "selb_b")]))
    on = edges_of(plot, "xdet.pre_b", vdd, "fall")
    off = edges_of(plot, "xdet.pre_b", vdd, "rise")
    after_select = [on[on > moment][0] - moment for moment in opened if np.any(on > moment)]
    before_select = [moment - off[off < moment][-1] for moment in closed if np.any(off < moment)]
    if not after_select or not before_select:
        raise SimulationError("no select edge with a precharge edge beside it")
    return min(after_select), min(before_select)


# ------------------------------------------------------------------------------
# load and supply current
# ------------------------------------------------------------------------------
def load_deck(env, node):
    vdd = env["vdd"]
    levels = {"clk0": 0.0, "clk90": 0.0, "clk180": 0.0, "clk270": 0.0, "cappulse": 0.0}
    levels[node] = vdd / 2
    sources = [f"v{pin} {pin} 0 dc {level:.4f}" + (" ac 1" if pin == node else "")
               for pin, level in levels.items()]
    return "\n".join([
        f"* spacing comparator load on {node}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {prc.STDCELLS}",
        f"vdd  vdd 0 {vdd}",
        *sources,
        "vchop chop 0 0",
        f"vnb  nbias 0 {0.6:.3f}",
        "xdet vdd 0 clk0 clk90 clk180 clk270 cappulse chop nbias late aligndet",
        ".options klu",
        ".ac lin 1 800meg 800meg",
        ".control",
        "run",
        f"let c = -imag(i(v{node})) / (2 * pi * 800e6)",
        "print c",
        ".endc",
        ".end",
    ]) + "\n"


def load_ff(env, folder, node):
    text, cpu = run(load_deck(env, node), f"load_{node}", folder)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "c" and words[1] == "=":
            return float(words[2]) * 1e15, cpu
    raise SimulationError(f"load_{node}: no capacitance printed")


def supply_current(plot, start):
    inside = plot.time >= start
    time, current = plot.time[inside], plot["i(vdetect)"][inside]
    charge = np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2
    return float(charge / (time[-1] - time[0]))


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def label(error):
    return f"{error:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")


def rate(low):
    """Set the reference rate and band hints of the run: 100 MHz, or 62.5 MHz
    on the band used for 500 MHz."""
    global FREF, TREF, TARGET, BAND_HINTS
    if low:
        FREF, BAND_HINTS = LOW_FREF, LOW_BANDS
        TREF, TARGET = 1 / FREF, RATIO * FREF


def main():
    parser = argparse.ArgumentParser(prog="bench/aligndet.py")
    parser.add_argument("--low", action="store_true", help="62.5 MHz reference, 500 MHz band")
    rate(parser.parse_args().low)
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
    off = {"inj_en": (0, []), "chop": (0, [])}
    text = deck(env, code, [(0.0, point["vctrl"]), (WARM_COARSE, point["vctrl"])], warm_edges,
                WARM_COARSE, 4 * LOOP_STEP, off, name="warm", snapshot=True)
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
    rises = edges_of(plot, "cappulse", vdd, "rise")
    falls = edges_of(plot, "cappulse", vdd, "fall")
    first = near(rises, fine_edges[-1])
    pulse_delay = 0.5 * (first + near(falls, first)) - fine_edges[-1]
    print(f"pulse_delay_ps = {pulse_delay * 1e12:.1f}")

    # measured run: pulses every cycle, one segment per error
    lead = lock_lead(times, senses, period, pulse_delay, WARM_FINE)
    plan = Plan(len(ERRORS), lead)
    values = [point["vctrl"] + (TARGET * (1 + error / 100) - frequency) / kvco
              for error in ERRORS]
    text = deck(env, code, plan.vctrl(values), plan.edges, plan.stop, LOOP_STEP, plan.controls(),
                initial=state, name="readings")
    _, spent = run(text, "readings", folder)
    cpu += spent
    plot = rawfile.last(folder / "readings.raw")
    rows = read(plot, plan, vdd)

    # figures of every error
    table = []
    for index, error in enumerate(ERRORS):
        group = [row for row in rows if row["segment"] == index]
        mean = {key: float(np.mean([row[key] for row in group]))
                for key in ("correction", "first_edge", "spacing", "quad", "held", "phase")}
        name = label(error)
        print(f"vctrl_v_{name} = {values[index]:.5f}")
        print(f"eps_pct_{name} = {100 * mean['correction'] / TREF:.4f}")
        print(f"correction_ps_{name} = {mean['correction'] * 1e12:.3f}")
        print(f"first_edge_ps_{name} = {mean['first_edge'] * 1e12:.3f}")
        print(f"spacing_shift_ps_{name} = {mean['spacing'] * 1e12:.3f}")
        print(f"quad_270_0_deg_{name} = {mean['quad']:.3f}")
        print(f"pulse_phase_{name} = {mean['phase']:.4f}")
        for chop in (0, 1):
            held = [row["held"] for row in group if row["chop"] == chop]
            late = [row["late"] for row in group if row["chop"] == chop]
            print(f"held_mv_{name}_chop{chop} = {1e3 * float(np.mean(held)):.3f}")
            print(f"late_{name}_chop{chop} = {''.join(str(value) for value in late)}")
        table.append((mean["correction"], mean["first_edge"], mean["held"], mean["spacing"]))

    # null of the chopped mean
    table.sort()
    corrections = np.array([row[0] for row in table])
    shifts = np.array([row[1] for row in table])
    helds = np.array([row[2] for row in table])
    spacings = np.array([row[3] for row in table])
    null_correction, bracketed = aligndet.null_or_line(corrections, helds)
    if bracketed:
        null_first = aligndet.at(corrections, shifts, null_correction)
        null_spacing = aligndet.at(corrections, spacings, null_correction)
    else:
        null_first = float(np.polyval(np.polyfit(corrections, shifts, 1), null_correction))
        null_spacing = float(np.polyval(np.polyfit(corrections, spacings, 1), null_correction))
    gain = float(np.polyfit(shifts, helds, 1)[0])
    print(f"null_bracketed = {int(bracketed)}")
    print(f"held_mv_per_ps = {gain * 1e-9:.3f}")
    print(f"null_correction_ps = {null_correction * 1e12:.3f}")
    print(f"null_first_edge_ps = {null_first * 1e12:.3f}")
    print(f"null_spacing_shift_ps = {null_spacing * 1e12:.3f}")
    print(f"first_edge_zero_correction_ps = "
          f"{aligndet.null_or_line(corrections, shifts)[0] * 1e12:.3f}")

    # select release against the clk180 precharge
    release, closing = precharge_clearance(plot, vdd)
    print(f"select_to_precharge_ps = {release * 1e12:.1f}")
    print(f"precharge_to_select_ps = {closing * 1e12:.1f}")

    # supply current and load
    print(f"supply_ua = {-supply_current(plot, CURRENT_FROM) * 1e6:.3f}")
    for node in ("clk0", "cappulse"):
        load, spent = load_ff(env, folder, node)
        cpu += spent
        print(f"load_{node}_ff = {load:.3f}")

    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rawfile.RawFileError, ValueError) as error:
        print(f"aligndet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
