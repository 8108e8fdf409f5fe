#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# aligndet_cell.py  spacing comparator alone on ideal clocks
# ------------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import aligndet, mismatch, prc, rawfile  # noqa: E402
from model.measure import crossings as level_crossings  # noqa: E402
from model.ngspice import SimulationError, environment, run  # noqa: E402
from model.ring_tune import LOOP_STEP as STEP  # noqa: E402

# ------------------------------------------------------------------------------
# clocks and readings
# ------------------------------------------------------------------------------
FREF          = 100e6
RATIO         = 8
EDGE          = 40e-12     # 10 to 90% edge of the outbuf outputs, about
PULSE         = 200e-12
PULSE_PHASE   = 0.80       # cappulse centre after clk0 rising, in periods
LEAD          = 1          # reference cycles before the first reading
DECIDE_LEAD   = 30e-12     # held voltages read this long before q10 rises
DECIDE_WINDOW = 5e-9       # q10 rises within this after the closing clk0 edge
READ_AFTER    = 2.5e-9     # late read this long after q10 rises, as the logic reads it later
UPDATE_AT     = 5.0        # search update, in periods after the closing edge
UPDATE_WIDTH  = 1.0        # periods

FIXED  = (-4.0, 4.0)                          # nominal cell, ps
STEPS  = (8.0, 4.0, 2.0, 1.0, 0.5)            # search after each reading, ps
SEEDS  = range(1, 21)
THREADS = 3

# the detector's nbias as the bias cell makes it at tt, ss and ff:
# 10 uA a unit into eight unit diodes
BIAS_UNITS        = 8
BIAS_UNIT_CURRENT = 10e-6

NODES = ("late", "shift", "xdet.q10", "xdet.capa", "xdet.capb")


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def plan(fixed=FIXED, steps=STEPS, searched=(0, 1)):
    """Readings in order: the fixed shifts in each chop state, then a search in
    each chop state searched."""
    readings = [(chop, "fixed", shift) for chop in (0, 1) for shift in fixed]
    readings += [(chop, "search", step) for chop in searched for step in steps]
    return readings


SAMPLE = plan(fixed=(), searched=(0,)) + [(1, "fixed", 0.0)]


def pulse_points(spans, stop, height=1.0, edge=20e-12):
    """A level that is height during each (begin, end) span and 0 elsewhere."""
    points = [(0.0, 0.0)]
    for begin, end, level in spans:
        level = height if level is None else level
        points += [(begin - edge, 0.0), (begin, level), (end, level), (end + edge, 0.0)]
    points.append((stop, 0.0))
    return points


def wave(phase):
    """A clock of period tp and edge tr rising where phase is a whole number of
    periods, as a B-source expression."""
    folded = f"(({phase}) - tp * floor(({phase}) / tp))"
    centred = f"({folded} - tp * ({folded} >= 0.75 * tp))"
    return (f"vdd * max(0, min(1, min(({centred} + tr / 2) / tr, "
            f"(tp / 2 + tr / 2 - {centred}) / tr)))")


def deck(env, header, name, readings, period):
    """Ideal clocks at period, one cappulse a reference cycle, and a shift of
    the clk0 edge that closes each reading's window across the pulse: fixed, or
    a binary search on late that moves by the reading's step."""
    vdd = env["vdd"]
    tref = RATIO * period
    start = period
    ramp = EDGE / 0.8
    closing = [start + (LEAD + index + 1) * tref + period for index in range(len(readings))]
    stop = closing[-1] + 2 * period + READ_AFTER + 0.3e-9

    fixed, gates, updates = [], {0: [], 1: []}, {0: [], 1: []}
    for (chop, mode, value), edge in zip(readings, closing):
        span = (edge - period / 4, edge + period / 4)
        if mode == "fixed":
            fixed.append((*span, value))
        else:
            gates[chop].append((*span, 1.0))
            begin = edge + UPDATE_AT * period
            updates[chop].append((begin, begin + UPDATE_WIDTH * period, value))
    chops = [(start + (LEAD + index) * tref - 0.5e-9, chop)
             for index, (chop, _, _) in enumerate(readings)]

    area = UPDATE_WIDTH * period + 20e-12
    lines = [
        f"* spacing comparator on ideal clocks, {name}",
        f".include {header}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {prc.STDCELLS}",
        "",
        "* supplies and nbias as the bias cell makes it",
        f"vdd      vdd    0 {vdd}",
        f"vddref   vddref 0 {vdd}",
        f"ibias    vdd nbias {BIAS_UNITS * BIAS_UNIT_CURRENT:.6g}",
        "xunit    nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58"
        f" pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult={BIAS_UNITS} m={BIAS_UNITS}",
        "",
        "* clocks: one waveform, a quarter period apart",
        f".param tp={period:.9g} tr={ramp:.6g} t0={start:.9g} vdd={vdd}",
        *[f"bclk{90 * quarter:<4d} clk{90 * quarter} 0 v = " + wave(f"time - t0 - {quarter / 4} * tp"
                                                               + (" - 1e-12 * v(shift)"
                                                                  if quarter == 0 else ""))
          for quarter in range(4)],
        "",
        "* shift of the closing clk0 edge, in ps",
        f"vfixed   fixed 0 pwl({pwl(pulse_points(fixed, stop))})",
        "bshift   shift 0 v = v(fixed) + v(gate0) * v(search0) + v(gate1) * v(search1)",
    ]
    # In chop low late says that cap A, which took the window across the
    # pulse, ended lower, so the search shortens that window; in chop high
    # cap B took it, and late asks for a longer one.
    for chop, sign in ((0, -1), (1, 1)):
        lines += [
            f"vgate{chop}   gate{chop} 0 pwl({pwl(pulse_points(gates[chop], stop))})",
            f"vstep{chop}   step{chop} 0 pwl({pwl(pulse_points(updates[chop], stop))})",
            f"csearch{chop} search{chop} 0 1p",
            f"rsearch{chop} search{chop} 0 1e15",
            f"bsearch{chop} 0 search{chop} i = 1e-12 * v(step{chop}) / {area:.6g}"
            f" * (v(late) > {vdd / 2:.4f} ? {sign} : {-sign})",
        ]
    centres = [start + cycle * tref + PULSE_PHASE * period
               for cycle in range(LEAD + len(readings) + 1)]
    spans = [(centre - PULSE / 2, centre + PULSE / 2, None) for centre in centres]
    lines += [
        "",
        "* cappulse and chop",
        f"vcap     cappulse 0 pwl({pwl(pulse_points(spans, stop, vdd, 40e-12))})",
    ]
    state, points = 0, [(0.0, vdd)]
    for moment, chop in chops:
        if chop != state:
            points += [(moment, (1 - state) * vdd), (moment + 100e-12, (1 - chop) * vdd)]
            state = chop
    points.append((stop, (1 - state) * vdd))
    lines += [
        f"vchop_b  chop_b 0 pwl({pwl(points)})",
        "xchop    chop_b 0 0 vddref vddref chop sky130_fd_sc_hd__inv_1",
        "",
        "* detector",
        "xdet     vdd 0 clk0 clk90 clk180 clk270 cappulse chop nbias late aligndet",
        "xload    late 0 0 vddref vddref late_load sky130_fd_sc_hd__inv_1",
        "",
        "* both caps start full; the chain's first cycle is a lead-in",
        f".ic v(xdet.capa)={vdd} v(xdet.capb)={vdd}",
        "",
        ".options method=trap klu",
        f".tran {STEP:.4g} {stop:.9g} 0 {STEP:.4g}",
        ".control",
        "save " + " ".join(f"v({node})" for node in NODES),
        "run",
        "set filetype=binary",
        f"write {name}.raw " + " ".join(f"v({node})" for node in NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", closing, stop


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------
def whole(time, stop, name):
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"{name}: the run stopped at {time[-1]:.6g} s of {stop:.6g} s")


def simulate(env, folder, header, name, readings, period):
    """Shift, held voltage and decision of every reading, and the CPU time."""
    text, closing, stop = deck(env, header, name, readings, period)
    _, cpu = run(text, name, folder)
    plot = rawfile.last(Path(folder) / f"{name}.raw")
    whole(plot.time, stop, name)
    vdd = env["vdd"]
    decides = level_crossings(plot.time, plot["v(xdet.q10)"], vdd / 2, "rise")
    changes = np.sort(np.concatenate([level_crossings(plot.time, plot["v(late)"], vdd / 2, sense)
                                      for sense in ("rise", "fall")]))
    rows = []
    for (chop, mode, _), edge in zip(readings, closing):
        after = decides[(decides > edge) & (decides < edge + DECIDE_WINDOW)]
        if after.size == 0:
            raise SimulationError(f"{name}: q10 did not rise within "
                                  f"{DECIDE_WINDOW * 1e9:.0f} ns of {edge:.6g} s")
        decide = float(after[0])
        capa = float(np.interp(decide - DECIDE_LEAD, plot.time, plot["v(xdet.capa)"]))
        capb = float(np.interp(decide - DECIDE_LEAD, plot.time, plot["v(xdet.capb)"]))
        late = int(np.interp(decide + READ_AFTER, plot.time, plot["v(late)"]) > vdd / 2)
        moved = changes[(changes > decide) & (changes < decide + READ_AFTER)]
        rows.append({
            "settle": float(moved[-1] - decide) if moved.size else 0.0,
            "chop": chop, "mode": mode,
            "shift": float(np.interp(edge, plot.time, plot["v(shift)"])) * 1e-12,
            "held": aligndet.held(capa, capb, chop),
            "late": aligndet.decision(late, chop),
        })
    return rows, cpu


def figures(rows):
    """Gain, held null and search turn of each chop state, and the fixed
    readings whose decision disagrees with the held sign. A chop state read at
    one shift only takes its null through the other state's gain."""
    found = {"wrong": 0, "settle": max(row["settle"] for row in rows)}
    single = []
    for chop in (0, 1):
        group = [row for row in rows if row["chop"] == chop]
        if not group:
            raise ValueError(f"no reading in chop state {chop}")
        found["wrong"] += sum(int(row["late"] != int(row["held"] > 0))
                              for row in group if row["mode"] == "fixed")
        if len(group) == 1:
            single.append((chop, group[0]))
            continue
        shifts = np.array([row["shift"] for row in group])
        helds = np.array([row["held"] for row in group])
        gain, null = aligndet.line_null(shifts, helds)
        search = [row for row in group if row["mode"] == "search"]
        turn = None
        if search:
            turn = aligndet.turn([row["shift"] for row in search],
                                 [row["late"] for row in search])
        found[chop] = {"gain": gain, "null": null, "turn": turn}
    for chop, row in single:
        if 1 - chop not in found:
            raise ValueError("neither chop state holds two readings")
        gain = found[1 - chop]["gain"]
        found[chop] = {"gain": gain, "null": row["shift"] - row["held"] / gain, "turn": None}
    return found


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    period = 1 / (RATIO * FREF)
    cpu = 0.0

    # nominal cell
    rows, spent = simulate(env, folder, env["SIGNOFF_HEADER"], "nominal", plan(), period)
    cpu += spent
    nominal = figures(rows)
    gain = 0.5 * (nominal[0]["gain"] + nominal[1]["gain"])
    chopped_null = 0.5 * (nominal[0]["null"] + nominal[1]["null"])
    print(f"held_mv_per_ps = {gain * 1e-9:.4f}")
    print(f"nominal_null_ps = {chopped_null * 1e12:.3f}")
    for chop in (0, 1):
        print(f"nominal_null_ps_chop{chop} = {nominal[chop]['null'] * 1e12:.3f}")
        print(f"nominal_turn_ps_chop{chop} = {nominal[chop]['turn'].value * 1e12:.3f}")
    print(f"nominal_single_state_ps = "
          f"{aligndet.worst([nominal[chop]['turn'].value for chop in (0, 1)]) * 1e12:.3f}")
    print(f"wrong_decisions = {nominal['wrong']}")
    print(f"late_settle_ps = {nominal['settle'] * 1e12:.0f}")

    # seeded mismatch samples
    if corner == "tt":
        # signoff's header ends its seed line with a space, which the sample
        # header's pattern does not take, so every line is stripped first
        text = "".join(line.rstrip() + "\n"
                       for line in Path(env["SIGNOFF_HEADER"]).read_text().splitlines())

        def sample(seed):
            header = folder / f"header_seed{seed}.spice"
            header.write_text(mismatch.sample_header(text, seed))
            rows, spent = simulate(env, folder, header, f"seed{seed}", SAMPLE, period)
            return figures(rows), spent

        with ThreadPoolExecutor(max_workers=THREADS) as pool:
            results = list(pool.map(sample, SEEDS))
        chopped, single, clipped = [], [], 0
        for seed, (found, spent) in zip(SEEDS, results):
            cpu += spent
            chopped.append(0.5 * (found[0]["null"] + found[1]["null"]) - chopped_null)
            single.append(found[0]["turn"].value)
            clipped += int(found[0]["turn"].clipped)
            print(f"offset_ps_seed{seed} = {chopped[-1] * 1e12:.3f} {single[-1] * 1e12:.3f} "
                  f"{found[0]['null'] * 1e12:.3f} {found[1]['null'] * 1e12:.3f}")
        print(f"mc_samples = {len(chopped)}")
        print(f"chopped_offset_ps = {3 * mismatch.sample_sigma(chopped) * 1e12:.3f}")
        print(f"chopped_worst_ps = {aligndet.worst(chopped) * 1e12:.3f}")
        print(f"single_state_offset_ps = {3 * mismatch.sample_sigma(single) * 1e12:.3f}")
        print(f"single_state_worst_ps = {aligndet.worst(single) * 1e12:.3f}")
        print(f"search_clipped = {clipped}")

    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rawfile.RawFileError, mismatch.MismatchError, ValueError) as error:
        print(f"aligndet_cell bench failed: {error}", file=sys.stderr)
        sys.exit(1)
