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
def synthetic_run(centres, advances, drift=0.0, width=200e-12, stop=None):
    """Ring difference and switch gate of a ring whose phase steps at each centre.

    Later crossings come advances[k] earlier after pulse k. drift is the
    relative change of the period per second.
    """
    stop = stop if stop is not None else centres[-1] + 20 * T0
    time = np.arange(0.0, stop, 2e-12)
    shift = np.zeros_like(time)
    for centre, advance in zip(centres, advances):
        shift += np.where(time > centre, advance, 0.0)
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
    assert result["phases"] == pytest.approx(expected, abs=1e-4)
    assert result["residual_rms"] < 0.05 * PS


def test_response_takes_out_a_drifting_period():
    advances = np.array([30.0, -10.0, 5.0, 15.0]) * PS
    centres = 15 * T0 + 20.3 * T0 * np.arange(advances.size)
    time, difference, gate = synthetic_run(centres, advances, drift=2e3)
    result = prc.response(time, difference, gate, VDD)
    assert result["advances"] == pytest.approx(advances, abs=0.05 * PS)
    assert result["drift"] > 0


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
# sweep plan
# ------------------------------------------------------------------------------
def test_plan_sweeps_through_the_response():
    response = lopsided
    rough = prc.curve(spread_phases(30), response(spread_phases(30)))
    delay, last = 400e-12, 0.3e-9
    edges, cycles, _ = prc.plan(T0, last, rough, delay, pulses=18)

    # ring crossings move earlier by each pulse's own advance
    shift, folded, advances = 0.0, [], []
    for edge in edges:
        centre = edge + delay
        phase = np.mod((centre - last + shift) / T0, 1.0)
        folded.append(np.mod(phase, 0.5))
        advances.append(response(phase))
        shift += advances[-1]
    steps = np.diff(np.unwrap(np.array(folded) * 4 * np.pi)) / (4 * np.pi)
    expected = 0.5 / (18 - prc.OVERLAP) + (1 - prc.COMPENSATION) * np.array(advances[:-1]) / T0
    assert steps == pytest.approx(expected, abs=2e-3)
    assert np.all(steps > 0)
    assert np.sum(steps) > 0.5
    assert response(folded[0]) == pytest.approx(response(np.linspace(0, 0.5, 500)).max(), rel=0.01)
