# ------------------------------------------------------------------------------
# test_prc.py  phase response and injection lock on known cases
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import prc
from model.ngspice import SimulationError

T0 = 1.25e-9
N = 8
PS = 1e-12
VDD = 1.8
GOLDEN = (3 - 5 ** 0.5) / 2


def spread_phases(count, start=0.1):
    """Phases over a whole ring period, none folding onto another."""
    return np.mod(start + GOLDEN * np.arange(count), 1.0)


def sine(amplitude, zero):
    """Half-period response with its falling zero at zero (fraction of T0)."""
    return lambda phase: -amplitude * np.sin(4 * np.pi * (np.asarray(phase) - zero))


def lopsided(phase):
    """Large advance, small retard, as the first-cut switch gave."""
    x = 4 * np.pi * (np.asarray(phase) - 0.1)
    return 18 * PS + 35 * PS * np.sin(x) + 12 * PS * np.sin(2 * x)


def locks(response, eps, starts=16, cycles=3000):
    """Whether the per-cycle map settles from every start phase."""
    for phi in np.linspace(0, T0, starts, endpoint=False):
        for _ in range(cycles):
            phi = phi + N * eps * T0 + response(phi / T0)
        step = N * eps * T0 + response(phi / T0)
        if abs(step) > 1e-3 * PS:
            return False
    return True


# ------------------------------------------------------------------------------
# hold range and beta
# ------------------------------------------------------------------------------
def test_sine_hold_and_beta():
    amplitude, zero = 30 * PS, 0.37
    phases = spread_phases(20)
    result = prc.hold(phases, sine(amplitude, zero)(phases), T0)

    hold = 100 * amplitude / (N * T0)
    assert result["hold_slow_pct"] == pytest.approx(hold, rel=0.03)
    assert result["hold_fast_pct"] == pytest.approx(hold, rel=0.03)
    assert result["beta"] == pytest.approx(4 * np.pi * amplitude / T0, rel=0.05)
    assert result["zero"] == pytest.approx(zero, abs=0.003)
    assert result["advance_max"] == pytest.approx(amplitude, rel=0.03)
    assert result["retard_max"] == pytest.approx(amplitude, rel=0.03)


def test_hold_agrees_with_the_map():
    phases = spread_phases(24)
    result = prc.hold(phases, lopsided(phases), T0)
    slow, fast = result["hold_slow_pct"] / 100, result["hold_fast_pct"] / 100
    assert slow > 2 * fast

    # a slow ring (eps < 0) needs an advance every cycle
    assert locks(lopsided, -0.95 * slow)
    assert not locks(lopsided, -1.05 * slow)
    assert locks(lopsided, 0.95 * fast)
    assert not locks(lopsided, 1.05 * fast)


def test_flipped_response_moves_the_zero():
    phases = spread_phases(24)
    upright = prc.hold(phases, lopsided(phases), T0)
    flipped = prc.hold(phases, -lopsided(phases), T0)

    assert flipped["hold_slow_pct"] == pytest.approx(upright["hold_fast_pct"], rel=1e-4)
    assert flipped["hold_fast_pct"] == pytest.approx(upright["hold_slow_pct"], rel=1e-4)
    separation = abs(flipped["zero"] - upright["zero"])
    assert 0.1 < separation < 0.4
    assert lopsided(flipped["zero"]) == pytest.approx(0.0, abs=0.3 * PS)
    assert flipped["beta"] != pytest.approx(upright["beta"], rel=0.2)


def test_half_period_gives_two_lock_points():
    response = sine(25 * PS, 0.12)
    for phases in (spread_phases(20), 0.5 * spread_phases(12)):
        points = prc.hold(phases, response(phases), T0)["lock_points"]
        assert len(points) == 2
        assert points[1] - points[0] == pytest.approx(0.5, abs=1e-9)
        assert points[0] == pytest.approx(0.12, abs=0.003)


def test_beta_scales_with_period():
    phases = spread_phases(20)
    response = sine(30 * PS, 0.2)(phases)
    fast = prc.hold(phases, response, T0)
    slow = prc.hold(phases, response, 2 * T0)
    assert slow["beta"] == pytest.approx(fast["beta"] / 2, rel=1e-6)
    assert slow["hold_slow_pct"] == pytest.approx(fast["hold_slow_pct"] / 2, rel=1e-6)


@pytest.mark.parametrize("phases, advances, message", [
    (None, np.zeros(16), "missing"),
    (spread_phases(16), None, "missing"),
    (spread_phases(5), np.zeros(5), "at least 8"),
    (spread_phases(16), np.zeros(15), "16 phases against 15"),
    (np.repeat(spread_phases(4), 4), np.zeros(16), "distinct"),
    (np.append(spread_phases(15), np.nan), np.zeros(16), "not finite"),
])
def test_bad_tables_fail(phases, advances, message):
    with pytest.raises(ValueError, match=message):
        prc.hold(phases, advances, T0)


def test_bad_period_fails():
    phases = spread_phases(16)
    with pytest.raises(ValueError, match="period"):
        prc.hold(phases, sine(20 * PS, 0.1)(phases), 0.0)


def test_response_without_stable_zero_fails():
    phases = spread_phases(16)
    with pytest.raises(ValueError, match="no stable zero"):
        prc.hold(phases, np.full(16, 10 * PS), T0)


# ------------------------------------------------------------------------------
# reading the response from a run
# ------------------------------------------------------------------------------
def synthetic_run(centres, advances, drift=0.0, width=200e-12, stop=None, kick=0.0):
    """Ring difference and switch gate of a ring whose phase steps at each centre.

    Later crossings come advances[k] earlier after pulse k. drift is the
    relative change of the period per second. kick is an extra advance that
    dies away with a 3 ns time constant, as the ring bias recovers.
    """
    stop = stop if stop is not None else centres[-1] + 20 * T0
    time = np.arange(0.0, stop, 2e-12)
    shift = np.zeros_like(time)
    for centre, advance in zip(centres, advances):
        after = time > centre
        shift += np.where(after, advance + kick * np.exp(-(time - centre) / 3e-9), 0.0)
    phase = (time + shift - 0.5 * drift * time ** 2) / T0
    difference = np.sin(2 * np.pi * phase)

    gate = np.zeros_like(time)
    for centre in centres:
        gate += np.interp(time, [centre - width / 2 - 40e-12, centre - width / 2 + 40e-12,
                                 centre + width / 2 - 40e-12, centre + width / 2 + 40e-12],
                          [0.0, VDD, VDD, 0.0], left=0.0, right=0.0)
    return time, difference, gate


def test_response_reads_known_steps():
    advances = np.array([40.0, -12.0, 3.5, 25.0, -20.0]) * PS
    centres = 15 * T0 + 20.3 * T0 * np.arange(advances.size)
    time, difference, gate = synthetic_run(centres, advances)
    result = prc.response(time, difference, gate, VDD)

    assert result["period"] == pytest.approx(T0, rel=1e-5)
    assert result["advances"] == pytest.approx(advances, abs=0.02 * PS)
    assert result["widths"] == pytest.approx(np.full(5, 200e-12), abs=1e-13)
    expected = np.mod((centres + np.concatenate(([0.0], np.cumsum(advances)[:-1]))) / T0, 1.0)
    wrapped = np.mod(result["phases"] - expected + 0.5, 1.0) - 0.5
    assert wrapped == pytest.approx(np.zeros(5), abs=1e-4)
    assert result["residual_rms"] < 0.05 * PS


def test_response_takes_out_a_drifting_period():
    advances = np.array([30.0, -10.0, 5.0, 15.0]) * PS
    centres = 15 * T0 + 20.3 * T0 * np.arange(advances.size)
    time, difference, gate = synthetic_run(centres, advances, drift=2e3)
    result = prc.response(time, difference, gate, VDD)
    assert result["advances"] == pytest.approx(advances, abs=0.05 * PS)
    assert result["drift"] > 0


def test_response_waits_for_the_bias_to_recover():
    advances = np.array([30.0, -10.0, 20.0]) * PS
    centres = 15 * T0 + 20.3 * T0 * np.arange(advances.size)
    time, difference, gate = synthetic_run(centres, advances, kick=10 * PS)
    assert prc.response(time, difference, gate, VDD)["advances"] == \
        pytest.approx(advances, abs=0.4 * PS)
    early = prc.response(time, difference, gate, VDD, skip_time=0.0)["advances"]
    assert np.all(early - advances > 0.5 * PS)


def test_response_fails_on_a_cut_run():
    centres = 15 * T0 + 20.3 * T0 * np.arange(3)
    time, difference, gate = synthetic_run(centres, np.zeros(3) * PS)
    cut = time < centres[-1]
    with pytest.raises(SimulationError, match="does not end"):
        prc.response(time[cut], difference[cut], gate[cut], VDD)


def test_response_needs_a_free_window():
    centres = 2 * T0 + 20.3 * T0 * np.arange(3)
    time, difference, gate = synthetic_run(centres, np.zeros(3))
    with pytest.raises(SimulationError, match="free-running"):
        prc.response(time, difference, gate, VDD)


def test_response_fails_without_pulses():
    time, difference, gate = synthetic_run([20 * T0], [0.0])
    with pytest.raises(SimulationError, match="never crossed"):
        prc.response(time, difference, np.zeros_like(time), VDD)


# ------------------------------------------------------------------------------
# placement of the sweep
# ------------------------------------------------------------------------------
def landed(edges, delay, last, response):
    """Folded phase of every pulse on a ring that each pulse advances by response."""
    shift, phases = 0.0, []
    for edge in edges:
        phase = np.mod((edge + delay - last + shift) / T0, 1.0)
        phases.append(np.mod(phase, 0.5))
        shift += response(phase)
    return np.array(phases)


def test_plan_puts_the_pulses_on_their_targets():
    targets = [0.25, 0.28, 0.36, 0.37, 0.47, 0.51]
    delay, last, cycles = 400e-12, -0.3e-9, 14
    edges, stop = prc.plan(T0, last, lopsided, delay, targets, cycles)
    assert landed(edges, delay, last, lopsided) == pytest.approx(np.mod(targets, 0.5), abs=1e-9)
    assert stop == pytest.approx(edges[-1] + cycles * T0)
    assert np.all(np.diff(edges) > cycles * T0 - 100 * PS)
    assert edges[0] + delay - last == pytest.approx((prc.FREE_CYCLES + 0.25) * T0)


def test_plan_drifts_with_an_overstated_advance():
    targets = [0.25, 0.28, 0.36, 0.37, 0.47]
    delay, last = 400e-12, -0.3e-9
    edges, _ = prc.plan(T0, last, lambda phase: 13 * PS, delay, targets, 14)
    drift = landed(edges, delay, last, lambda phase: 10 * PS) - np.mod(targets, 0.5)
    assert drift == pytest.approx(-3 * PS / T0 * np.arange(5), abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_landmarks_of_a_sine(sign):
    response = sine(sign * 30 * PS, 0.37)
    top, zero, bottom = prc.landmarks(response)
    expected = 0.37 if sign > 0 else 0.12
    assert np.mod(zero, 0.5) == pytest.approx(expected, abs=1e-3)
    assert zero - top == pytest.approx(0.125, abs=1e-3)
    assert bottom - zero == pytest.approx(0.125, abs=1e-3)
    assert prc.landmarks(lambda phase: response(phase) - 15 * PS)[1] < zero


def test_landmarks_without_a_sign_change_fail():
    with pytest.raises(SimulationError, match="sign"):
        prc.landmarks(lambda phase: 10 * PS + 5 * PS * np.sin(4 * np.pi * np.asarray(phase)))


def parabola(vertex, height=50 * PS, width=0.05):
    return lambda phase: height * (1 - ((np.asarray(phase) - vertex) / width) ** 2)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_at_the_vertex_in_either_order(order):
    phases = np.array([0.215, 0.245, 0.275, 0.305])[::order]
    assert prc.peak(phases, parabola(0.251)(phases)) == pytest.approx(0.251, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_beyond_the_points_is_held_to_one_spacing(order):
    phases = np.array([0.30, 0.33, 0.36, 0.39])[::order]
    assert prc.peak(phases, parabola(0.20)(phases)) == pytest.approx(0.27, abs=1e-9)
    assert prc.peak(phases, parabola(0.29)(phases)) == pytest.approx(0.29, abs=1e-9)


def test_peak_of_an_upward_parabola_moves_outward():
    phases = np.array([0.30, 0.33, 0.36])
    advances = 10 * PS + 1e-9 * (phases - 0.31) ** 2
    assert prc.peak(phases, advances) == pytest.approx(0.39, abs=1e-9)


def test_peak_needs_three_points():
    with pytest.raises(SimulationError, match="3 needed"):
        prc.peak([0.2, 0.25], [40 * PS, 45 * PS])


def test_crossing_of_a_falling_line_across_the_wrap():
    phases = np.mod(np.array([0.485, 0.495, 0.505, 0.515]), 0.5)
    advances = -600 * PS * (np.array([0.485, 0.495, 0.505, 0.515]) - 0.498)
    assert prc.crossing(phases, advances, 0.49) == pytest.approx(0.498, abs=1e-9)


def test_crossing_of_a_rising_or_short_set_fails():
    with pytest.raises(SimulationError, match="do not fall"):
        prc.crossing([0.34, 0.36, 0.38], [-5 * PS, 0.0, 5 * PS], 0.36)
    with pytest.raises(SimulationError, match="2 needed"):
        prc.crossing([0.36], [0.0], 0.36)


def test_second_run_brackets_the_peak_and_the_zero():
    response = sine(30 * PS, 0.37)
    first = np.array(prc.first_targets(response))
    targets = prc.second_targets(response, first, response(first), pulses=16)
    assert len(targets) == 16 - len(first)
    crest = np.mod(targets[:2], 0.5)
    assert np.mean(crest) == pytest.approx(0.245, abs=2e-3)
    assert np.ptp(crest) == pytest.approx(0.016, abs=1e-9)
    pair = targets[2:4]
    assert pair[0] < 0.37 < pair[1] and 0.008 <= pair[1] - pair[0] <= 0.02
    assert np.mod(np.mean(targets[-2:]), 0.5) == pytest.approx(0.495, abs=2e-3)
    assert np.all(np.diff(targets[2:]) > 0)


def test_second_run_needs_the_whole_first_run():
    response = sine(30 * PS, 0.37)
    first = np.array(prc.first_targets(response))
    with pytest.raises(SimulationError, match="planned"):
        prc.second_targets(response, first[:-1], response(first[:-1]))
    with pytest.raises(ValueError, match="too short"):
        prc.second_targets(response, first, response(first), pulses=10)


def test_spread_fills_the_widest_gaps():
    assert prc.spread([0.0, 0.2, 0.5], 2, 0.0, 0.5) == pytest.approx([0.35, 0.1])
    assert prc.spread([0.0, 0.1, 0.4], 0, 0.0, 0.4) == []


@pytest.mark.parametrize("order", [1, -1])
def test_zero_gap_across_the_steeper_zero(order):
    phases = np.array([0.05, 0.10, 0.15, 0.20, 0.26, 0.30, 0.35, 0.40, 0.45])[::order]
    advances = np.array([-5, 10, 5, -3, -8, 20, 8, -30, -40])[::order] * PS
    assert prc.zero_gap(phases, advances) == pytest.approx(0.05, abs=1e-9)


def test_zero_gap_without_a_falling_zero_fails():
    phases = spread_phases(10)
    with pytest.raises(SimulationError, match="no falling zero"):
        prc.zero_gap(phases, np.full(10, 5 * PS))


# ------------------------------------------------------------------------------
# runs combined
# ------------------------------------------------------------------------------
def run_part(phases, period=T0, response=sine(30 * PS, 0.37), drift=0.0):
    phases = np.asarray(phases, dtype=float)
    return {"period": period, "phases": phases, "advances": response(phases),
            "widths": np.full(phases.size, 250 * PS), "residual_rms": 0.03 * PS,
            "residual_max": 0.1 * PS, "drift": drift}


def test_combine_joins_the_runs():
    first = run_part([0.20, 0.23, 0.26, 0.29, 0.35, 0.355, 0.39], drift=-2e-5)
    second = run_part([0.24, 0.25, 0.364, 0.376, 0.49, 0.51], period=T0 * (1 + 5e-5), drift=1e-5)
    result = prc.combine((first, second), distinct=9)
    assert result["phases"].size == 13
    assert result["period"] == pytest.approx(T0 * (1 + 2.5e-5))
    assert result["drift"] == -2e-5
    assert result["zero_gap"] == pytest.approx(0.012, abs=1e-9)
    assert prc.hold(result["phases"], result["advances"], result["period"])["zero"] == \
        pytest.approx(0.37, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_combine_fails_on_runs_of_unequal_period(order):
    parts = [run_part([0.20, 0.25, 0.30, 0.35, 0.39]), run_part([0.45, 0.49, 0.04, 0.10],
                                                                 period=T0 * 1.0002)]
    with pytest.raises(SimulationError, match="periods"):
        prc.combine(parts[::order], distinct=8)


def test_combine_fails_on_too_few_phases_or_a_wide_step_at_the_zero():
    clustered = run_part([0.20, 0.2005, 0.24, 0.2405, 0.28, 0.32, 0.35, 0.39, 0.43, 0.47])
    with pytest.raises(SimulationError, match="distinct"):
        prc.combine((clustered,), distinct=9)
    wide = run_part([0.20, 0.23, 0.26, 0.29, 0.33, 0.42, 0.45, 0.48, 0.01])
    with pytest.raises(SimulationError, match="across the stable zero"):
        prc.combine((wide,), distinct=9)
    with pytest.raises(SimulationError, match="no sweep run"):
        prc.combine(())


@pytest.mark.parametrize("side", [1, -1])
def test_apart_moves_a_target_off_a_measured_point(side):
    phases = [0.20, 0.30, 0.499]
    assert prc.apart(0.30 + side * 0.001, phases) == pytest.approx(0.30 + side * prc.APART)
    assert prc.apart(0.25, phases) == 0.25
    assert prc.apart(0.001, phases) == pytest.approx(0.499 + prc.APART - 0.5)


# ------------------------------------------------------------------------------
# reference source
# ------------------------------------------------------------------------------
def test_every_reference_interval_is_half_high():
    edges = [prc.LEAD, 7.3e-9, 23.55e-9, 39.8e-9, 50e-9]
    stop = 66.25e-9
    points = np.array(prc.reference_points(edges, prc.highs(edges, stop), VDD, stop))
    for begin, end in zip(edges, edges[1:] + [stop]):
        time = np.linspace(begin - prc.EDGE / 2, end - prc.EDGE / 2, 200001)
        level = np.interp(time, points[:, 0], points[:, 1])
        assert np.trapezoid(level, time) / (end - begin) == pytest.approx(VDD / 2, rel=1e-3)


def test_reference_edges_closer_than_their_ramps_fail():
    with pytest.raises(ValueError, match="ramps"):
        prc.highs([1e-9, 1.5e-9], 10e-9)


def test_pulse_is_let_through_between_the_lead_and_the_first_edge():
    assert prc.LEAD < prc.enabled(8e-9) < 8e-9 - 1e-9


def test_delays_carry_on_the_measured_drift():
    measured = np.array([420.0, 422.5, 425.0, 427.0, 429.0]) * PS
    assert prc.delays(measured, 3) == pytest.approx(np.array([431.0, 433.0, 435.0]) * PS)
    falling = measured[::-1]
    assert prc.delays(falling, 2) == pytest.approx(np.array([417.5, 415.0]) * PS)
    with pytest.raises(SimulationError, match="3 needed"):
        prc.delays(measured[:2], 3)


def test_plan_takes_a_delay_for_every_pulse():
    targets = [0.25, 0.28, 0.36]
    delay = np.array([400.0, 403.0, 406.0]) * PS
    edges, _ = prc.plan(T0, -0.3e-9, lopsided, delay, targets, 14)
    shift = 0.0
    for edge, each, target in zip(edges, delay, targets):
        phase = np.mod((edge + each + 0.3e-9 + shift) / T0, 1.0)
        assert np.mod(phase, 0.5) == pytest.approx(target, abs=1e-9)
        shift += lopsided(phase)


@pytest.mark.parametrize("order", [1, -1])
def test_straddle_halves_the_gaps_to_the_first_run(order):
    phases = np.array([0.3516, 0.3704, 0.3865])[::order]
    left, right = prc.straddle(0.3598, phases)
    assert left == pytest.approx(0.3557)
    assert right == pytest.approx(0.3651)


def test_straddle_is_held_within_its_span():
    low, high = prc.PAIR_SPAN
    assert prc.straddle(0.36, [0.3605, 0.30]) == pytest.approx([0.36 - high, 0.36 + low])
    assert prc.straddle(0.36, []) == pytest.approx([0.36 - high, 0.36 + high])
    assert prc.straddle(0.499, [0.003]) == pytest.approx([0.499 - high, 0.499 + low])
