# ------------------------------------------------------------------------------
# loopcheck.py  lock, spur, jitter and power of a loop run
# ------------------------------------------------------------------------------
import numpy as np

from model import aligndet, measure, rawfile

OUTPUTS = ("clk0", "clk90", "clk180", "clk270")
RATIO = 8


def edges(plot, node, vdd, edge="rise"):
    return measure.crossings(plot.time, plot[f"v({node})"], vdd / 2, edge)


def analyse(raw_path, window_start, window_end, vdd, names=None, supply=None):
    """Figures of one loop run over [window_start, window_end].

    names maps the roles ref, vctrl and clk0 to clk270 onto saved vectors, for
    decks whose nodes sit inside a subcircuit. supply names the vdd source,
    whose current gives the power.
    """
    names = {"ref": "refclk", "vctrl": "vctrl"} | {name: name for name in OUTPUTS} | (names or {})
    plot = rawfile.last(raw_path)
    t = plot.time
    if t[-1] < window_end:
        raise ValueError(f"{raw_path}: run ends at {t[-1]:.4g} s, before the window closes")

    ref = edges(plot, names["ref"], vdd)
    streams = {}
    for output in OUTPUTS:
        for sense in ("rise", "fall"):
            found = edges(plot, names[output], vdd, sense)
            streams[f"{output}_{sense}"] = measure.window(found, window_start, window_end)
    if any(stream.size < RATIO for stream in streams.values()):
        raise ValueError(f"{raw_path}: an output has too few edges in the window")

    report = measure.lock_report(ref, edges(plot, names["clk0"], vdd), RATIO,
                                 t, plot[f"v({names['vctrl']})"], window_start, window_end)
    spanning = ref[(ref >= window_start - 1.5 * np.mean(np.diff(ref))) & (ref <= window_end + 1e-9)]
    jitter = measure.dj_pp(spanning, streams, RATIO)
    spur = measure.spur_dbc(spanning, streams, RATIO)

    figures = {
        "locked": report["locked"],
        "spur_dbc": spur.value,
        "dj_pp_ps": jitter.value * 1e12,
        "slips": report["slips"],
        "phase_settle_ps": report["phase_settle_s"] * 1e12,
        "phase_hold_ps": report["phase_hold_s"] * 1e12,
        "vctrl_v": report["vctrl_mean_v"],
        "vctrl_settle_mv": report["vctrl_settle_v"] * 1e3,
        "vctrl_drift_mv": report["vctrl_drift_v"] * 1e3,
    }
    if supply:
        figures["power_mw"] = measure.power_mw(t, plot[f"i({supply})"], vdd, window_start, window_end)
    details = {"report": report, "dj_stream": jitter.stream, "spur_stream": spur.stream}
    return figures, details


def detector_phase(pdref_edges, div8_edges, period, since, cycles=3):
    """Lag of div8 behind pdref in degrees, mean of the last cycles after since."""
    pdref = measure._rising(pdref_edges, "pdref_edges")
    div8 = measure._rising(div8_edges, "div8_edges")
    angles = []
    for edge in pdref[pdref > since]:
        later = div8[div8 > edge]
        if later.size:
            angles.append((later[0] - edge) / period * 360.0)
    if len(angles) < cycles:
        raise ValueError(f"{len(angles)} pdref edges with a div8 edge after {since:.4g} s, "
                         f"{cycles} needed")
    return float(np.mean(angles[-cycles:]))


def in_step(ref_edges, clk_edges, div_edges, n=RATIO):
    """Whether the ring and div8 keep step with the reference.

    Every whole reference cycle must hold n clock edges and one divider edge,
    and no divider edge may move a quarter output period or more from the
    first (half a ring period is a slip with every count still right). The
    clock's cycle bounds sit half an output period from the clock edges, as
    in lock_report, and the divider's half a reference period from its own.
    """
    ref = measure._rising(ref_edges, "ref_edges", minimum=3)
    clk = measure._rising(clk_edges, "clk_edges")
    div = measure._rising(div_edges, "div_edges")
    n = measure._ratio(n)
    period = float(np.mean(np.diff(ref)))
    output = period / n

    # clock edges a cycle
    _, errors, _ = measure._tie(ref, clk, n)
    offset = np.angle(np.mean(np.exp(2j * np.pi * errors / output)))
    shift = (offset / (2 * np.pi) + 0.5) % 1.0 * output - output
    clock = measure.cycle_counts(ref + shift, clk)

    # divider edges a cycle and their lag
    inside = div[(div >= ref[0]) & (div < ref[-1])]
    if inside.size < 2:
        raise ValueError(f"{inside.size} divider edges inside the reference edges, 2 needed")
    lags = inside - ref[np.searchsorted(ref, inside, side="right") - 1]
    centre = np.angle(np.mean(np.exp(2j * np.pi * lags / period))) / (2 * np.pi) * period
    bounds = ref + centre - period / 2
    bounds = bounds[(bounds >= ref[0]) & (bounds <= ref[-1])]
    if bounds.size < 2:
        raise ValueError("no whole divider cycle inside the reference edges")
    divider = measure.cycle_counts(bounds, div)
    moves = (lags - lags[0] + period / 2) % period - period / 2

    clock_slips = int(np.count_nonzero(clock != n))
    divider_slips = int(np.count_nonzero(divider != 1))
    move = float(np.max(np.abs(moves)))
    return {"in_step": int(clock_slips == 0 and divider_slips == 0 and move < output / 4),
            "clock_slips": clock_slips, "divider_slips": divider_slips,
            "divider_move": move, "cycles": int(clock.size)}


def free_running_error(pulses, clk_edges, n=RATIO, skip=1.0, guard=0.2):
    """Free-running error of the ring between injection pulses, one a pulse.

    pulses are the pulse centres (one a reference cycle) and clk_edges the
    rising edges of one output. The edges from skip output periods after a
    pulse to guard output periods before the next give the ring's own period
    T by a straight-line fit, and the error is (cycle / n) / T - 1 for a cycle
    of the pulse spacing: positive for a ring that runs fast, whose pulse must
    retard it by n T eps each cycle.
    """
    errors = []
    for _, _, output, inside, _ in between_pulses(pulses, clk_edges, n, skip, guard):
        period = np.polyfit(np.arange(inside.size), inside, 1)[0]
        errors.append(output / period - 1.0)
    return np.array(errors)


def between_pulses(pulses, clk_edges, n, skip, guard):
    """For each pair of pulses: the pulses, the output period of their spacing,
    the clock edges from skip periods after the first to guard periods before
    the second, and every clock edge after the second."""
    pulses = measure._rising(pulses, "pulses", minimum=2)
    clk = measure._rising(clk_edges, "clk_edges")
    n = measure._ratio(n, minimum=2)
    for first, second in zip(pulses[:-1], pulses[1:]):
        output = (second - first) / n
        inside = clk[(clk > first + skip * output) & (clk < second - guard * output)]
        if inside.size < 3:
            raise ValueError(f"{inside.size} clock edges between the pulses at {first:.6g} "
                             f"and {second:.6g} s, 3 needed")
        yield first, second, output, inside, clk[clk > second]


def pulse_phases(pulses, ring_edges, period):
    """Phase of every pulse centre after the preceding ring crossing, in periods.

    ring_edges are the rising crossings of the stage-2 difference, the phase
    reference of the measured phase response.
    """
    pulses = measure._rising(pulses, "pulses")
    ring = measure._rising(ring_edges, "ring_edges", minimum=2)
    if not period > 0:
        raise ValueError(f"ring period {period!r} is not positive")
    before = np.searchsorted(ring, pulses, side="right") - 1
    if np.any(before < 0):
        raise ValueError("a pulse comes before the first ring crossing")
    return (pulses - ring[before]) / period


def kick(t, v, ref_edges, start, stop):
    """Largest excursion of v from its own cycle mean, over the whole
    reference cycles between start and stop."""
    t, v = measure._waveform(t, v, "t", "v")
    ref = measure._rising(ref_edges, "ref_edges", minimum=2)
    bounds = ref[(ref >= start) & (ref <= stop)]
    if bounds.size < 2:
        raise ValueError(f"no whole reference cycle between {start:.6g} and {stop:.6g} s")
    if t[0] > bounds[0] or t[-1] < bounds[-1]:
        raise ValueError(f"waveform [{t[0]:.6g}, {t[-1]:.6g}] s does not cover "
                         f"[{bounds[0]:.6g}, {bounds[-1]:.6g}] s")
    worst = 0.0
    for low, high in zip(bounds[:-1], bounds[1:]):
        mean = measure._integral(t, v, low, high) / (high - low)
        inside = (t >= low) & (t <= high)
        worst = max(worst, float(np.max(np.abs(v[inside] - mean))))
    return worst


def average(t, v, start, stop):
    """Time average of v over [start, stop] on a non-uniform grid."""
    t, v = measure._waveform(t, v, "t", "v")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"average over [{start:.4g}, {stop:.4g}] s lies outside "
                         f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    return float(measure._integral(t, v, start, stop) / (stop - start))


def corrections(pulses, clk_edges, n=RATIO, skip=1.0, guard=0.2):
    """Correction that each pulse makes, in seconds: the pulse spacing less n
    periods of the ring between the pulses, positive where the pulse retards
    a ring that runs fast. The periods are read as in free_running_error."""
    pulses = measure._rising(pulses, "pulses", minimum=2)
    errors = free_running_error(pulses, clk_edges, n, skip, guard)
    spacing = np.diff(pulses)
    return spacing - spacing / (1.0 + errors)


def first_edge_shifts(pulses, clk_edges, n=RATIO, skip=3.0, guard=0.2):
    """Shift of the first clock edge after each pulse against the undisturbed ring, in seconds.

    The edges from skip output periods after one pulse to guard periods
    before the next give the ring's phase and period by a straight-line fit,
    and the first edge after the next pulse is compared with that line carried
    on. The shift is negative where the edge comes early. One value for every
    pulse after the first.
    """
    shifts = []
    for _, second, _, inside, after in between_pulses(pulses, clk_edges, n, skip, guard):
        if not after.size:
            raise ValueError(f"no clock edge after the pulse at {second:.6g} s")
        period, start = np.polyfit(np.arange(inside.size), inside, 1)
        index = np.ceil((second - start) / period - 1e-9)
        shifts.append(after[0] - (start + index * period))
    return np.array(shifts)


def quadrature(streams, start, stop):
    """Spacings clk0 to clk90, clk90 to clk180, clk180 to clk270 and clk270 to
    the next clk0, each against a quarter of the mean clk0 period, in
    degrees, over every clk0 period that begins in [start, stop].

    streams maps clk0 to clk270 onto their rising edges. Returns an array of
    one row a clk0 period and one column a spacing.
    """
    edges = {name: measure._rising(streams[name], name, minimum=2) for name in OUTPUTS}
    clk0 = edges["clk0"]
    begins = clk0[(clk0 >= start) & (clk0 <= stop)]
    begins = begins[begins < clk0[-1]]
    if begins.size < 2:
        raise ValueError(f"{begins.size} whole clk0 periods begin in [{start:.6g}, {stop:.6g}] s, "
                         "2 needed")
    following = clk0[np.searchsorted(clk0, begins, side="right")]
    period = float(np.mean(following - begins))
    rows = []
    for begin, end in zip(begins, following):
        times = [begin]
        for name in OUTPUTS[1:]:
            later = edges[name][(edges[name] > times[-1]) & (edges[name] < end)]
            if not later.size:
                raise ValueError(f"no {name} edge between {times[-1]:.6g} and {end:.6g} s")
            times.append(later[0])
        times.append(end)
        rows.append((np.diff(times) - period / 4) / period * 360.0)
    return np.array(rows)


# ------------------------------------------------------------------------------
# alignment detector in the core
# ------------------------------------------------------------------------------
DECIDE_WINDOW = 5e-9      # q10 rises within this after the pulse that closes a reading
DECIDE_LEAD   = 30e-12    # held voltages read this long before q10 rises
READ_AFTER    = 2.5e-9    # late read this long after q10 rises, once the latch has settled
CHOP_TAKEN    = 4.0       # the cell's chop flop read this many ring periods after arming


def detector_rows(t, waves, starts, decides, clk270, clk0, stage2, t0, vdd):
    """One row a reading of the alignment detector in the core.

    The reading armed by the pulse starting at starts[n] holds the window
    across the next pulse against the undisturbed window about five ring
    periods after its own, and q10 decides it just after the next pulse.
    waves maps capa, capb, chop (the cell's registered chop) and late onto
    their waveforms; stage2 is (times, senses) of the stage-2 crossings.
    Each row gives the chop state, the held difference (V, positive when
    the window across the pulse was the longer), the decision (1 late),
    the raw late output, the spacing shift across the pulse (s) and
    whether the first stage-2 crossing after the pulse rises, which marks
    the lock point the window is drawn for. A reading whose decision should
    lie inside the run but is missing fails.
    """
    t = measure._rising(t, "t", minimum=2)
    for name in ("capa", "capb", "chop", "late"):
        measure._waveform(t, waves[name], "t", name)
    starts = measure._rising(starts, "starts", minimum=2)
    decides = np.asarray(decides, float)
    crossings, senses = stage2
    rows = []
    for armed, following in zip(starts[:-1], starts[1:]):
        if following + DECIDE_WINDOW + READ_AFTER > t[-1]:
            break
        found = decides[(decides > following) & (decides < following + DECIDE_WINDOW)]
        if not found.size:
            raise ValueError(f"no decision within {DECIDE_WINDOW * 1e9:.0f} ns after the pulse "
                             f"at {following:.6g} s")
        decide = float(found[0])
        chop = int(np.interp(armed + CHOP_TAKEN * t0, t, waves["chop"]) > vdd / 2)
        held = aligndet.held(float(np.interp(decide - DECIDE_LEAD, t, waves["capa"])),
                             float(np.interp(decide - DECIDE_LEAD, t, waves["capb"])), chop)
        raw = int(np.interp(decide + READ_AFTER, t, waves["late"]) > vdd / 2)
        across = aligndet.spacing(clk270, clk0, following - 0.25 * t0)
        undisturbed = aligndet.spacing(clk270, clk0, armed + 3.75 * t0)
        after = np.flatnonzero(crossings > following)
        if not after.size:
            raise ValueError(f"no stage-2 crossing after the pulse at {following:.6g} s")
        rows.append({"pulse": following, "chop": chop, "held": held, "raw": raw,
                     "decision": aligndet.decision(raw, chop), "shift": across - undisturbed,
                     "rising": int(senses[after[0]] > 0)})
    if not rows:
        raise ValueError("the run holds no whole detector reading")
    return rows


def _columns(rows):
    if not rows:
        raise ValueError("no detector readings")
    return {name: np.array([row[name] for row in rows], float)
            for name in ("chop", "held", "decision", "raw", "shift")}


def detector_fit(rows):
    """Transfer and each chop state's null by one least-squares line a state
    with a common slope: held = gain (shift - null). Returns the gain (V/s)
    and the nulls (s) with chop low and high."""
    found = _columns(rows)
    chop = found["chop"].astype(int)
    for state in (0, 1):
        if np.count_nonzero(chop == state) < 2:
            raise ValueError(f"fewer than two readings with chop {state}")
    if np.ptp(found["shift"]) <= 0:
        raise ValueError("the readings hold a single spacing shift, so no transfer can be fitted")
    design = np.column_stack([found["shift"], chop == 0, chop == 1]).astype(float)
    (gain, low, high), *_ = np.linalg.lstsq(design, found["held"], rcond=None)
    if gain == 0:
        raise ValueError("the held difference does not change with the spacing shift")
    return float(gain), (float(-low / gain), float(-high / gain))


def detector_proof(rows, band):
    """The detector checked against the spacing shift of the same pulse.

    Readings whose shift lies beyond band either side of zero must decide
    late exactly when the shift is positive (sign agreement, percent). The
    sweep holds both sides in both chop states, and the raw output must then
    invert with chop on each side. The gain and nulls come from detector_fit.
    """
    found = _columns(rows)
    gain, (low, high) = detector_fit(rows)
    outside = np.abs(found["shift"]) >= band
    late = found["shift"] > 0
    agree = found["decision"][outside] == late[outside]
    held_agree = (found["held"][outside] > 0) == late[outside]
    swept, inverts = 1, 1
    for side in (True, False):
        values = []
        for state in (0, 1):
            picked = outside & (late == side) & (found["chop"] == state)
            if not picked.any():
                swept = 0
                continue
            values.append(set(found["raw"][picked].astype(int)))
        if len(values) < 2 or any(len(value) != 1 for value in values) or values[0] == values[1]:
            inverts = 0
    return {
        "align_gain_mv_ps":      gain * 1e-9,
        "align_null_direct_ps":  low * 1e12,
        "align_null_swapped_ps": high * 1e12,
        "align_sign_agree_pct":  100.0 * float(agree.mean()) if agree.size else 0.0,
        "align_held_agree_pct":  100.0 * float(held_agree.mean()) if held_agree.size else 0.0,
        "align_sign_readings":   int(outside.sum()),
        "align_swept":           swept,
        "align_raw_inverts":     inverts,
        "align_readings":        len(rows),
    }


def state_readings(rows):
    """Share of readings that decide late and mean held difference (V), with
    chop low and high."""
    found = _columns(rows)
    shares, held = [], []
    for state in (0, 1):
        picked = found["chop"] == state
        if not picked.any():
            raise ValueError(f"no detector reading with chop {state}")
        shares.append(100.0 * float(found["decision"][picked].mean()))
        held.append(float(found["held"][picked].mean()))
    return shares, held


def placed_code(code, nulls, shift, per_code, bound, codes):
    """The vref code nearest the mean of the two chop states' turns.

    shift is the spacing shift across the pulse in the settled lock at code
    and per_code its change a code (s), so each state turns where the shift
    meets its null. The move is bounded to bound codes and the DAC's range.
    Of two codes equally near the mean the upper one is taken, as the logic
    takes it. Returns the placed code and the two turns (fractional codes)."""
    if not (np.isfinite(per_code) and per_code != 0):
        raise ValueError(f"shift per code {per_code!r} must be finite and non-zero")
    turns = tuple(code + (null - shift) / per_code for null in nulls)
    move = int(np.clip(np.floor(np.mean(turns) - code + 0.5), -bound, bound))
    return int(np.clip(code + move, 0, codes - 1)), turns


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float).ravel()
    if not values.size:
        raise ValueError("no values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def print_figures(figures):
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {value:.6g}")
