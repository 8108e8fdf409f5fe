# ------------------------------------------------------------------------------
# test_loopcheck.py  loop-run figures on signals with known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import loopcheck, rawfile

VDD = 1.8
TREF = 10e-9
TOUT = TREF / 8


# ------------------------------------------------------------------------------
# synthetic raw files
# ------------------------------------------------------------------------------
def write_raw(path, t, vectors, cut=None):
    """A binary ngspice raw file of a transient with the vectors given."""
    names = ["time", *vectors]
    header = [
        "Title: synthetic loop run",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(t)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.startswith("i(") else "voltage")
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    data = np.column_stack([t, *vectors.values()]).astype("<f8").tobytes()
    blob = ("\n".join(header) + "\n").encode() + data
    path.write_bytes(blob[:cut] if cut else blob)


def clock(t, edges_rise, period):
    """A square wave with rising edges at edges_rise and 50% duty, with 20 ps ramps."""
    ramp = 20e-12
    knots, levels = [t[0]], [0.0]
    for edge in edges_rise:
        fall = edge + period / 2
        knots += [edge - ramp / 2, edge + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, knots, levels)


def loop_run(path, sawtooth, cycles=60, current=-2e-3, slip_at=None):
    """Ideal loop run: 8 edges a reference cycle, a sawtooth TIE of sawtooth pp."""
    ref = np.arange(cycles) * TREF + 1e-9
    grid = np.concatenate([[ref[0] - 1e-9], np.arange(0, cycles * TREF + 2e-9, 4e-12)])
    t = np.unique(grid[grid >= 0])
    vectors = {"v(refclk)": clock(t, ref, TREF)}
    for phase, name in enumerate(loopcheck.OUTPUTS):
        rises = []
        for k, edge in enumerate(ref):
            for i in range(8):
                error = sawtooth * (i / 7 - 0.5)
                rises.append(edge + 0.3e-9 + i * TOUT + phase * TOUT / 4 + error)
        rises = np.array(rises)
        if slip_at is not None:
            rises = np.delete(rises, slip_at)
        vectors[f"v({name})"] = clock(t, rises, TOUT)
    vectors["v(vctrl)"] = np.full_like(t, 0.9)
    vectors["i(vvdd)"] = np.full_like(t, current)
    write_raw(path, t, vectors)
    return ref


def test_analyse_known_sawtooth(tmp_path):
    path = tmp_path / "loop.raw"
    loop_run(path, 20e-12)
    figures, _ = loopcheck.analyse(path, 150e-9, 550e-9, VDD, supply="vvdd")
    assert figures["locked"] == 1
    assert figures["dj_pp_ps"] == pytest.approx(20.0, abs=0.5)
    # eight-edge sawtooth of 20 ps: fundamental amplitude by hand
    edges = 20e-12 * (np.arange(8) / 7 - 0.5)
    amplitude = 2 * abs(np.sum(edges * np.exp(-2j * np.pi * np.arange(8) / 8))) / 8
    expected = 20 * math.log10(2 * math.pi * 800e6 * amplitude / 2)
    assert figures["spur_dbc"] == pytest.approx(expected, abs=0.3)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_analyse_doubled_sawtooth_reads_double(tmp_path):
    path = tmp_path / "loop.raw"
    loop_run(path, 40e-12)
    figures, _ = loopcheck.analyse(path, 150e-9, 550e-9, VDD)
    assert figures["dj_pp_ps"] == pytest.approx(40.0, abs=0.5)


def test_analyse_slip_reads_unlocked(tmp_path):
    path = tmp_path / "loop.raw"
    loop_run(path, 10e-12, slip_at=300)
    figures, _ = loopcheck.analyse(path, 150e-9, 550e-9, VDD)
    assert figures["locked"] == 0
    assert figures["slips"] >= 1


def test_analyse_power_sign(tmp_path):
    path = tmp_path / "loop.raw"
    loop_run(path, 10e-12, current=+1e-3)
    figures, _ = loopcheck.analyse(path, 150e-9, 550e-9, VDD, supply="vvdd")
    assert figures["power_mw"] == pytest.approx(-1.8, rel=1e-3)


def test_analyse_window_past_end_fails(tmp_path):
    path = tmp_path / "loop.raw"
    loop_run(path, 10e-12, cycles=30)
    with pytest.raises(ValueError, match="before the window closes"):
        loopcheck.analyse(path, 150e-9, 550e-9, VDD)


def test_analyse_truncated_raw_fails(tmp_path):
    path = tmp_path / "loop.raw"
    loop_run(path, 10e-12, cycles=30)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 1000])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        loopcheck.analyse(path, 100e-9, 250e-9, VDD)


def test_analyse_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        loopcheck.analyse(tmp_path / "none.raw", 100e-9, 250e-9, VDD)


# ------------------------------------------------------------------------------
# detector phase, averages and centring
# ------------------------------------------------------------------------------
def test_detector_phase_known_lag():
    pdref = np.arange(10) * TREF
    div8 = pdref + 2.65625e-9
    assert loopcheck.detector_phase(pdref, div8, TREF, 0.0) == pytest.approx(95.625)


def test_detector_phase_swapped_edges_differ():
    pdref = np.arange(10) * TREF
    div8 = pdref + 2.5e-9
    lag = loopcheck.detector_phase(pdref, div8, TREF, 0.0)
    lead = loopcheck.detector_phase(div8, pdref + TREF, TREF, 0.0)
    assert lag == pytest.approx(90.0)
    assert lead == pytest.approx(270.0)


def test_detector_phase_too_few_edges_fails():
    with pytest.raises(ValueError, match="needed"):
        loopcheck.detector_phase([0.0, TREF], [5e-9], TREF, 0.0)


def test_average_non_uniform_grid():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
    v = np.array([0.0, 1.0, 1.0, 1.0])
    # ramp to 1 V over the first ns, then flat: mean over 4 ns is 3.5/4
    assert loopcheck.average(t, v, 0.0, 4e-9) == pytest.approx(0.875)


def test_average_outside_fails():
    with pytest.raises(ValueError, match="outside"):
        loopcheck.average([0.0, 1e-9], [0.0, 1.0], 0.0, 2e-9)


# ------------------------------------------------------------------------------
# free-running error and vctrl kick
# ------------------------------------------------------------------------------
def injected_ring(eps, cycles=12, pulse_delay=0.45e-9):
    """Pulse centres and clk0 edges of a ring running (1 + eps) 8 fref between
    pulses, pulled back by each pulse to the same phase."""
    pulses = np.arange(cycles) * TREF + pulse_delay
    period = TOUT / (1 + eps)
    edges = [pulse + 0.3e-9 + i * period for pulse in pulses for i in range(8)]
    return pulses, np.array(edges)


@pytest.mark.parametrize("eps", [0.002, -0.001, 0.0])
def test_free_running_error_known(eps):
    pulses, edges = injected_ring(eps)
    found = loopcheck.free_running_error(pulses, edges)
    assert found.size == pulses.size - 1
    assert found == pytest.approx(np.full(found.size, eps), abs=1e-7)


def test_free_running_error_sign_and_scale():
    # A fast ring reads positive, and twice the error reads twice
    one = loopcheck.free_running_error(*injected_ring(0.001)).mean()
    two = loopcheck.free_running_error(*injected_ring(0.002)).mean()
    assert one > 0
    assert two == pytest.approx(2 * one, rel=1e-4)


def test_free_running_error_rejects_too_few_edges():
    pulses, edges = injected_ring(0.001)
    with pytest.raises(ValueError, match="3 needed"):
        loopcheck.free_running_error(pulses, edges[::4])
    with pytest.raises(ValueError, match="pulses"):
        loopcheck.free_running_error(pulses[:1], edges)


def kicked_vctrl(heights):
    """0.9 V with one 0.3 ns triangular spike a reference cycle, of the heights given."""
    t = np.arange(0, len(heights) * TREF + 1e-12, 10e-12)
    v = np.full_like(t, 0.9)
    for k, height in enumerate(heights):
        v += height * np.clip(1 - np.abs(t - (k * TREF + 2e-9)) / 0.15e-9, 0, None)
    return t, v, np.arange(len(heights) + 1) * TREF


@pytest.mark.parametrize("heights", [[1e-3, 6e-3, 2e-3, 2e-3], [2e-3, 2e-3, 1e-3, 6e-3]])
def test_kick_worst_cycle_in_both_orders(heights):
    t, v, ref = kicked_vctrl(heights)
    found = loopcheck.kick(t, v, ref, 0.0, ref[-1])
    # a triangle of 0.15 ns half width moves its 10 ns cycle mean by 1.5%
    assert found == pytest.approx(6e-3 * (1 - 0.015), rel=2e-3)


def test_kick_rejects_short_waveform():
    t, v, ref = kicked_vctrl([1e-3, 2e-3, 3e-3])
    keep = t < 2.5 * TREF
    with pytest.raises(ValueError, match="does not cover"):
        loopcheck.kick(t[keep], v[keep], ref, 0.0, ref[-1])


@pytest.mark.parametrize("phase", [0.12, 0.86])
def test_pulse_phases_known(phase):
    ring = np.arange(40) * TOUT + 0.2e-9
    pulses = ring[[5, 13, 21]] + phase * TOUT
    found = loopcheck.pulse_phases(pulses, ring, TOUT)
    assert found == pytest.approx(np.full(3, phase), abs=1e-9)


def test_pulse_phases_rejects_early_pulse_and_bad_period():
    ring = np.arange(10) * TOUT + 1e-9
    with pytest.raises(ValueError, match="before the first ring crossing"):
        loopcheck.pulse_phases([0.5e-9], ring, TOUT)
    with pytest.raises(ValueError, match="not positive"):
        loopcheck.pulse_phases([2e-9], ring, 0.0)


# ------------------------------------------------------------------------------
# ring and divider in step
# ------------------------------------------------------------------------------
LOW_TREF = 16e-9
LOW_TOUT = LOW_TREF / 8


def stepped(cycles=10, lag=0.35e-9, delay=0.12e-9, moved=None, dropped=None):
    """Reference, clk0 and div8 edges at 62.5 MHz, div8 on every eighth clock.

    moved shifts div8 and the clock by that much from cycle 5 on, and
    dropped removes one clock edge by its index.
    """
    ref = np.arange(cycles + 1) * LOW_TREF + 1e-9
    clk = np.array([edge + lag + k * LOW_TOUT for edge in ref[:-1] for k in range(8)])
    if moved is not None:
        clk[5 * 8:] += moved
    div = clk[::8] + delay
    if dropped is not None:
        clk = np.delete(clk, dropped)
    return ref, clk, div


def test_in_step_known():
    found = loopcheck.in_step(*stepped())
    assert found["in_step"] == 1
    assert found["clock_slips"] == 0
    assert found["divider_slips"] == 0
    assert found["divider_move"] == pytest.approx(0.0, abs=1e-15)
    assert found["cycles"] == 10


def test_in_step_missing_clock_edge_is_a_slip():
    found = loopcheck.in_step(*stepped(dropped=27))
    assert found["in_step"] == 0
    assert found["clock_slips"] == 1


@pytest.mark.parametrize("moved", [LOW_TOUT / 2, -LOW_TOUT / 2])
def test_in_step_half_period_slip_both_ways(moved):
    found = loopcheck.in_step(*stepped(moved=moved))
    assert found["in_step"] == 0
    assert found["clock_slips"] == 0
    assert found["divider_move"] == pytest.approx(LOW_TOUT / 2, rel=1e-6)


def test_in_step_small_move_holds():
    found = loopcheck.in_step(*stepped(moved=LOW_TOUT / 10))
    assert found["in_step"] == 1
    assert found["divider_move"] == pytest.approx(LOW_TOUT / 10, rel=1e-6)


def test_in_step_counts_from_one_output_period_into_the_clock():
    # A clock that lags its reference edge by most of an output period puts
    # the first cycle's bound before the edge, ahead of a run's first clock
    # edge, and that cycle reads one edge short; counted from one output
    # period into the run, as the loop bench counts, no cycle does.
    ref, clk, div = stepped(lag=LOW_TOUT * 0.95)
    clk = clk[clk >= ref[0]]
    assert loopcheck.in_step(ref, clk, div)["clock_slips"] == 1
    later = ref[ref >= ref[0] + LOW_TOUT]
    found = loopcheck.in_step(later, clk, div)
    assert found["in_step"] == 1
    assert found["cycles"] == 9


def test_in_step_divider_at_the_wrong_rate():
    ref, clk, _ = stepped()
    found = loopcheck.in_step(ref, clk, clk[::4] + 0.12e-9)
    assert found["in_step"] == 0
    assert found["divider_slips"] > 0


def test_in_step_rejects_short_input():
    ref, clk, div = stepped()
    with pytest.raises(ValueError, match="ref_edges"):
        loopcheck.in_step(ref[:2], clk, div)
    with pytest.raises(ValueError, match="divider edges"):
        loopcheck.in_step(ref, clk, div[:1])


# ------------------------------------------------------------------------------
# correction per pulse and quadrature
# ------------------------------------------------------------------------------
def test_corrections_known_and_signed():
    # a ring 0.2% fast is retarded by 10 ns - 10 ns / 1.002 = 19.96 ps a pulse
    fast = loopcheck.corrections(*injected_ring(0.002))
    slow = loopcheck.corrections(*injected_ring(-0.001))
    assert fast == pytest.approx(np.full(fast.size, TREF - TREF / 1.002), rel=1e-5)
    assert fast.mean() == pytest.approx(19.96e-12, abs=0.01e-12)
    assert slow.mean() == pytest.approx(TREF - TREF / 0.999, rel=1e-5)
    assert slow.mean() < 0


def test_corrections_double_error_doubles():
    one = loopcheck.corrections(*injected_ring(0.001)).mean()
    two = loopcheck.corrections(*injected_ring(0.002)).mean()
    assert two == pytest.approx(2 * one, rel=2e-3)


def four_phases(periods=12, late=(0.0, 0.0, 0.0), period=TOUT):
    """clk0 to clk270 a quarter period apart, clk90 to clk270 late by late seconds."""
    clk0 = np.arange(periods) * period + 0.1e-9
    return {"clk0": clk0} | {name: clk0 + (index + 1) * period / 4 + delay
                             for index, (name, delay) in enumerate(zip(("clk90", "clk180", "clk270"),
                                                                       late))}


def test_quadrature_known_spacing():
    # clk180 2 ps and clk270 5 ps late: +2, +3 and -5 ps on the last three spacings
    found = loopcheck.quadrature(four_phases(late=(0.0, 2e-12, 5e-12)), 0.0, 10e-9)
    degrees = 1e-12 / TOUT * 360
    assert found.shape == (8, 4)
    assert found[:, 0] == pytest.approx(0.0, abs=1e-9)
    assert found[:, 1] == pytest.approx(2 * degrees, rel=1e-6)
    assert found[:, 2] == pytest.approx(3 * degrees, rel=1e-6)
    assert found[:, 3] == pytest.approx(-5 * degrees, rel=1e-6)
    assert loopcheck.worst(found) == pytest.approx(-5 * degrees, rel=1e-6)


def test_quadrature_swapped_phases_fail():
    streams = four_phases()
    streams["clk90"], streams["clk270"] = streams["clk270"], streams["clk90"]
    with pytest.raises(ValueError, match="no clk180 edge"):
        loopcheck.quadrature(streams, 0.0, 10e-9)


def test_quadrature_missing_or_short_input_fails():
    streams = four_phases()
    with pytest.raises(KeyError):
        loopcheck.quadrature({key: value for key, value in streams.items() if key != "clk180"},
                             0.0, 10e-9)
    with pytest.raises(ValueError, match="2 needed"):
        loopcheck.quadrature(four_phases(periods=2), 0.0, 10e-9)
    with pytest.raises(ValueError, match="no clk180 edge"):
        loopcheck.quadrature(streams | {"clk180": streams["clk180"][:3]}, 0.0, 10e-9)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_keeps_sign_in_any_order(values):
    assert loopcheck.worst(values) == -3.0
    assert loopcheck.worst([-value for value in values]) == 3.0
    with pytest.raises(ValueError):
        loopcheck.worst([])


def kicked_ring(shift, cycles=6, pulse_delay=0.4e-9):
    """A ring on the output grid whose first edge after each pulse is moved by shift."""
    pulses = np.arange(cycles) * TREF + pulse_delay
    edges = []
    for pulse in pulses:
        grid = pulse - pulse_delay + 0.7e-9 + np.arange(8) * TOUT
        grid[0] += shift
        edges.extend(grid)
    return pulses, np.array(edges)


@pytest.mark.parametrize("shift", [-8.7e-12, 4e-12, 0.0])
def test_first_edge_shifts_known(shift):
    pulses, edges = kicked_ring(shift)
    found = loopcheck.first_edge_shifts(pulses, edges)
    assert found.size == pulses.size - 1
    assert found == pytest.approx(np.full(found.size, shift), abs=1e-15)


def test_first_edge_shifts_scale_and_sign():
    early = loopcheck.first_edge_shifts(*kicked_ring(-5e-12)).mean()
    twice = loopcheck.first_edge_shifts(*kicked_ring(-10e-12)).mean()
    assert early < 0
    assert twice == pytest.approx(2 * early, rel=1e-6)


def test_first_edge_shifts_rejects_short_input():
    pulses, edges = kicked_ring(0.0)
    with pytest.raises(ValueError, match="3 needed"):
        loopcheck.first_edge_shifts(pulses, edges[::5])
    with pytest.raises(ValueError, match="no clock edge after"):
        loopcheck.first_edge_shifts(pulses, edges[edges < pulses[-1]])
    with pytest.raises(ValueError, match="pulses"):
        loopcheck.first_edge_shifts(pulses[:1], edges)


# ------------------------------------------------------------------------------
# alignment detector in the core
# ------------------------------------------------------------------------------
T0 = TREF / 8
GAIN = 1.1e9          # V/s, 1.1 mV a ps


def detector_run(shifts, chops, nulls=(1e-12, -2e-12), reversed_output=False, stuck=None):
    """Waveforms of the core's detector for readings with the given spacing
    shifts and chop states: clk270 and clk0 rising edges a quarter period
    apart, the window across each pulse stretched by its shift, the caps
    holding gain (window - undisturbed - null) and late set as the cell does."""
    count = len(shifts) + 1
    starts = (np.arange(count) + 0.2) * TREF
    clk270, clk0 = [], []
    for index in range(count):
        for period in range(8):
            rise = starts[index] - 0.15 * T0 + period * T0
            clk270.append(rise)
            stretch = shifts[index - 1] if 0 < index <= len(shifts) and period == 0 else 0.0
            clk0.append(rise + T0 / 4 + stretch)
    t = np.linspace(0.0, (count + 1) * TREF, 400 * (count + 1) + 1)
    capa, capb = np.full_like(t, 1.0), np.full_like(t, 1.0)
    chop, late = np.zeros_like(t), np.zeros_like(t)
    decides = []
    for index, (shift, state) in enumerate(zip(shifts, chops)):
        armed, following = starts[index], starts[index + 1]
        decide = following + 2 * T0
        decides.append(decide)
        chop[t >= armed + 3 * T0] = state * VDD
        held = GAIN * (shift - nulls[state])
        span = (t >= armed + 5 * T0) & (t < decide + T0)
        capa[span], capb[span] = 1.0, 1.0
        if state == 0:
            capa[span] -= held
        else:
            capb[span] -= held
        decision = int(held > 0)
        raw = decision ^ state
        if reversed_output:
            raw ^= 1
        if stuck is not None:
            raw = stuck
        late[t >= decide + 0.2e-9] = raw * VDD
    crossings = np.sort(np.concatenate([starts + 0.6 * T0, starts + 1.1 * T0]))
    senses = np.tile([1, -1], count)[:crossings.size]
    waves = {"capa": capa, "capb": capb, "chop": chop, "late": late}
    return t, waves, starts, np.array(decides), np.array(clk270), np.array(clk0), \
        (crossings, senses)


def rows_of(shifts, chops, **options):
    t, waves, starts, decides, clk270, clk0, stage2 = detector_run(shifts, chops, **options)
    return loopcheck.detector_rows(t, waves, starts, decides, clk270, clk0, stage2, T0, VDD)


SWEEP = np.array([12, -10, -8, 7, 5, -4, -3, 6, 9, -11, 0.5, -0.5]) * 1e-12
CHOPS = [index % 2 for index in range(SWEEP.size)]


def test_detector_rows_known():
    rows = rows_of(SWEEP, CHOPS)
    assert len(rows) == SWEEP.size
    shifts = np.array([row["shift"] for row in rows])
    assert np.allclose(shifts, SWEEP, atol=1e-15)
    assert [row["chop"] for row in rows] == CHOPS
    assert all(row["rising"] == 1 for row in rows)
    held = np.array([row["held"] for row in rows])
    assert np.allclose(held, GAIN * (SWEEP - np.where(np.array(CHOPS), -2e-12, 1e-12)), atol=1e-6)


def test_detector_fit_gain_and_nulls():
    gain, (low, high) = loopcheck.detector_fit(rows_of(SWEEP, CHOPS))
    assert gain == pytest.approx(GAIN, rel=1e-3)
    assert low == pytest.approx(1e-12, abs=0.02e-12)
    assert high == pytest.approx(-2e-12, abs=0.02e-12)


def test_detector_fit_nulls_follow_their_states():
    """Nulls given the other way round come back the other way round."""
    _, (low, high) = loopcheck.detector_fit(rows_of(SWEEP, CHOPS, nulls=(-2e-12, 1e-12)))
    assert low == pytest.approx(-2e-12, abs=0.02e-12)
    assert high == pytest.approx(1e-12, abs=0.02e-12)


def test_detector_proof_sound_cell():
    found = loopcheck.detector_proof(rows_of(SWEEP, CHOPS), band=3e-12)
    assert found["align_sign_agree_pct"] == 100
    assert found["align_held_agree_pct"] == 100
    assert found["align_swept"] == 1
    assert found["align_raw_inverts"] == 1
    assert found["align_gain_mv_ps"] == pytest.approx(1.1, rel=1e-3)
    assert found["align_sign_readings"] == 10


def test_detector_proof_reversed_output():
    found = loopcheck.detector_proof(rows_of(SWEEP, CHOPS, reversed_output=True), band=3e-12)
    assert found["align_sign_agree_pct"] == 0
    assert found["align_held_agree_pct"] == 100


def test_detector_proof_stuck_output_in_either_level():
    for level in (0, 1):
        found = loopcheck.detector_proof(rows_of(SWEEP, CHOPS, stuck=level), band=3e-12)
        assert found["align_raw_inverts"] == 0
        assert 30 < found["align_sign_agree_pct"] < 70


def test_detector_proof_one_sided_sweep():
    one_sided = np.abs(SWEEP) + 4e-12
    found = loopcheck.detector_proof(rows_of(one_sided, CHOPS), band=3e-12)
    assert found["align_swept"] == 0
    assert found["align_raw_inverts"] == 0


def test_state_readings_in_either_order():
    shares, held = loopcheck.state_readings(rows_of(np.full(8, 0.0), [0, 1] * 4))
    assert shares == [0.0, 100.0]
    assert held[0] == pytest.approx(-GAIN * 1e-12, rel=1e-6)
    assert held[1] == pytest.approx(GAIN * 2e-12, rel=1e-6)
    shares, _ = loopcheck.state_readings(rows_of(np.full(8, 0.0), [0, 1] * 4,
                                                 nulls=(-2e-12, 1e-12)))
    assert shares == [100.0, 0.0]


def test_placed_code_known_and_bounded():
    code, turns = loopcheck.placed_code(100, (1e-12, -3e-12), shift=5e-12, per_code=-2.5e-12,
                                        bound=4, codes=256)
    assert turns == pytest.approx((101.6, 103.2))
    assert code == 102
    code, _ = loopcheck.placed_code(100, (1e-12, -3e-12), shift=5e-12, per_code=2.5e-12,
                                    bound=4, codes=256)
    assert code == 98
    code, _ = loopcheck.placed_code(100, (0.0, 0.0), shift=30e-12, per_code=-2.5e-12,
                                    bound=4, codes=256)
    assert code == 104
    code, _ = loopcheck.placed_code(254, (0.0, 0.0), shift=30e-12, per_code=-2.5e-12,
                                    bound=4, codes=256)
    assert code == 255
    with pytest.raises(ValueError):
        loopcheck.placed_code(100, (0.0, 0.0), shift=0.0, per_code=0.0, bound=4, codes=256)


def test_placed_code_takes_the_upper_code_on_a_tie():
    # both turns at 88.5 and at 89.5: 89 and 90, never the even code below
    for shift, expected in ((23e-12, 89), (21e-12, 90)):
        code, turns = loopcheck.placed_code(100, (0.0, 0.0), shift=shift, per_code=2e-12,
                                            bound=24, codes=256)
        assert turns == pytest.approx((100 - shift / 2e-12,) * 2)
        assert code == expected


def test_detector_rows_missing_decision_or_short_run_fails():
    t, waves, starts, decides, clk270, clk0, stage2 = detector_run(SWEEP, CHOPS)
    with pytest.raises(ValueError, match="no decision"):
        loopcheck.detector_rows(t, waves, starts, np.delete(decides, 3), clk270, clk0,
                                stage2, T0, VDD)
    with pytest.raises(ValueError):
        loopcheck.detector_rows(t[:30], {name: wave[:30] for name, wave in waves.items()},
                                starts, decides, clk270, clk0, stage2, T0, VDD)
    with pytest.raises(ValueError):
        loopcheck.detector_fit([])
