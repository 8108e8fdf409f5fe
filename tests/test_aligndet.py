# ------------------------------------------------------------------------------
# test_aligndet.py  alignment detector measurements on known signals
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import aligndet

PS   = 1e-12
T0   = 1250 * PS
TREF = 8 * T0


def ring(start, stop, period, shift_after=None, shift=0.0, step=2 * PS, amplitude=1.2):
    """A differential ring node, s2p - s2n, with its rising crossing at 0 and a
    step of every later crossing by shift after shift_after."""
    time = np.arange(start, stop, step)
    phase = time.copy()
    if shift_after is not None:
        phase = np.where(time > shift_after, time - shift, time)
    return time, amplitude * np.sin(2 * np.pi * phase / period)


# ------------------------------------------------------------------------------
# crossings and period
# ------------------------------------------------------------------------------
def test_crossings_and_senses_of_a_sine():
    time, signal = ring(-0.3 * T0, 3.2 * T0, T0)
    times, senses = aligndet.crossings(time, signal)
    assert np.allclose(times, np.arange(0, 3.01, 0.5) * T0, atol=0.05 * PS)
    assert list(senses) == [1, -1] * 3 + [1]


def test_free_period_uses_rising_crossings_only():
    time, signal = ring(0.1 * T0, 8.2 * T0, 1.003 * T0)
    times, senses = aligndet.crossings(time, signal)
    assert aligndet.free_period(times, senses, 0, 9 * T0) == pytest.approx(1.003 * T0,
                                                                           abs=0.01 * PS)


def test_free_period_refuses_a_short_window():
    time, signal = ring(0.1 * T0, 8.2 * T0, T0)
    times, senses = aligndet.crossings(time, signal)
    with pytest.raises(ValueError, match="rising crossings"):
        aligndet.free_period(times, senses, 0, 2.5 * T0)


# ------------------------------------------------------------------------------
# first edge
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("shift", [-8.7 * PS, 5 * PS])
def test_first_edge_reads_the_step_with_its_sign(shift):
    pulse = 4.3 * T0
    time, signal = ring(0.05 * T0, 7 * T0, T0, shift_after=pulse, shift=shift)
    times, senses = aligndet.crossings(time, signal)
    first, sense, found = aligndet.first_edge(times, senses, pulse, T0, 0.0)
    assert found == pytest.approx(shift, abs=0.05 * PS)
    assert sense == -1
    assert first == pytest.approx(4.5 * T0 + shift, abs=0.05 * PS)


def test_first_edge_compares_like_with_like():
    # A falling edge compared with rising ones would read half a period.
    pulse = 4.8 * T0
    time, signal = ring(0.05 * T0, 7 * T0, T0)
    times, senses = aligndet.crossings(time, signal)
    _, sense, found = aligndet.first_edge(times, senses, pulse, T0, 0.0)
    assert sense == 1
    assert found == pytest.approx(0.0, abs=0.05 * PS)


def test_first_edge_needs_crossings_before_the_pulse():
    time, signal = ring(0.05 * T0, 7 * T0, T0)
    times, senses = aligndet.crossings(time, signal)
    with pytest.raises(ValueError, match="same sense"):
        aligndet.first_edge(times, senses, 4.3 * T0, T0, 4.0 * T0)
    with pytest.raises(ValueError, match="no crossing"):
        aligndet.first_edge(times, senses, 8 * T0, T0, 0.0)


def test_correction_sign_follows_the_free_running_error():
    fast = TREF / 8 / 1.001
    assert aligndet.correction(TREF, fast) == pytest.approx(TREF * (1 - 1 / 1.001))
    assert aligndet.correction(TREF, TREF / 8 * 1.001) < 0


# ------------------------------------------------------------------------------
# null and worst
# ------------------------------------------------------------------------------
def test_null_interpolates_between_the_points_about_the_sign_change():
    x = np.array([-10.0, -5.0, -2.0, 2.0, 5.0, 10.0])
    y = 12.0 * (x - 3.4)
    assert aligndet.null(x, y) == pytest.approx(3.4)
    assert aligndet.null(x, -y) == pytest.approx(3.4)


def test_null_refuses_no_sign_change_and_falls_back_to_a_line():
    x = np.array([-10.0, -5.0, 5.0, 10.0])
    y = 2.0 * (x - 14.0)
    with pytest.raises(ValueError, match="changes sign 0 times"):
        aligndet.null(x, y)
    value, bracketed = aligndet.null_or_line(x, y)
    assert value == pytest.approx(14.0) and not bracketed


def test_null_refuses_a_truncated_or_unsorted_input():
    with pytest.raises(ValueError):
        aligndet.null([1.0], [1.0])
    with pytest.raises(ValueError):
        aligndet.null([1.0, 2.0, 3.0], [1.0, -1.0])
    with pytest.raises(ValueError, match="rise strictly"):
        aligndet.null([2.0, 1.0], [1.0, -1.0])
    with pytest.raises(ValueError, match="not finite"):
        aligndet.null([1.0, 2.0], [1.0, np.nan])


def test_worst_keeps_the_sign_in_both_orders():
    assert aligndet.worst([0.5, -2.0, 1.5]) == -2.0
    assert aligndet.worst([1.5, -2.0, 0.5]) == -2.0
    assert aligndet.worst([-1.0, 3.0]) == 3.0
    assert aligndet.worst([3.0, -1.0]) == 3.0
    with pytest.raises(ValueError):
        aligndet.worst([])


# ------------------------------------------------------------------------------
# pulse phase
# ------------------------------------------------------------------------------
def test_pulse_phase_counts_from_the_last_falling_crossing():
    time, signal = ring(0.05 * T0, 4 * T0, T0)
    times, senses = aligndet.crossings(time, signal)
    # falling crossings at 0.5, 1.5, 2.5 T0; rising ones must not be taken
    assert aligndet.pulse_phase(times, senses, 2.83 * T0, T0) == pytest.approx(0.33, abs=1e-4)
    assert aligndet.pulse_phase(times, senses, 3.2 * T0, T0) == pytest.approx(0.70, abs=1e-4)


def test_pulse_phase_needs_a_falling_crossing_before_the_pulse():
    time, signal = ring(0.05 * T0, 4 * T0, T0)
    times, senses = aligndet.crossings(time, signal)
    with pytest.raises(ValueError, match="no falling crossing"):
        aligndet.pulse_phase(times, senses, 0.3 * T0, T0)
    with pytest.raises(ValueError, match="positive"):
        aligndet.pulse_phase(times, senses, 2.8 * T0, 0.0)


# ------------------------------------------------------------------------------
# spacings
# ------------------------------------------------------------------------------
def test_spacing_runs_from_clk270_to_the_next_clk0():
    clk0 = np.arange(0, 5) * T0
    clk270 = clk0 + 0.75 * T0
    clk0_late = clk0.copy()
    clk0_late[2] += 7 * PS
    assert aligndet.spacing(clk270, clk0, 1.6 * T0) == pytest.approx(0.25 * T0)
    assert aligndet.spacing(clk270, clk0_late, 1.6 * T0) == pytest.approx(0.25 * T0 + 7 * PS)
    # swapped clocks read three quarters of a period
    assert aligndet.spacing(clk0, clk270, 1.6 * T0) == pytest.approx(0.75 * T0)


def test_spacing_refuses_a_missing_edge():
    clk0 = np.arange(0, 3) * T0
    clk270 = clk0 + 0.75 * T0
    with pytest.raises(ValueError, match="first clock"):
        aligndet.spacing(clk270, clk0, 3 * T0)
    with pytest.raises(ValueError, match="second clock"):
        aligndet.spacing(clk270, clk0, 1.9 * T0)
    with pytest.raises(ValueError, match="rise strictly"):
        aligndet.spacing(clk270[::-1], clk0, 0.0)


def test_spacing_error_in_degrees_keeps_its_sign():
    assert aligndet.spacing_error_deg(0.25 * T0, T0) == pytest.approx(0.0)
    assert aligndet.spacing_error_deg(0.25 * T0 + 13.9 * PS, T0) == pytest.approx(4.0, abs=0.01)
    assert aligndet.spacing_error_deg(0.25 * T0 - 13.9 * PS, T0) == pytest.approx(-4.0, abs=0.01)
    with pytest.raises(ValueError):
        aligndet.spacing_error_deg(0.25 * T0, -T0)


# ------------------------------------------------------------------------------
# readings
# ------------------------------------------------------------------------------
def test_held_is_positive_for_a_long_window_across_the_pulse_in_both_chops():
    # the cap that took the longer window sits lower
    assert aligndet.held(1.50, 1.52, 0) == pytest.approx(0.02)
    assert aligndet.held(1.52, 1.50, 1) == pytest.approx(0.02)
    assert aligndet.held(1.52, 1.50, 0) == pytest.approx(-0.02)
    with pytest.raises(ValueError, match="chop"):
        aligndet.held(1.5, 1.5, 2)
    with pytest.raises(ValueError, match="finite"):
        aligndet.held(np.nan, 1.5, 0)


def test_decision_undoes_the_chop():
    assert aligndet.decision(1, 0) == 1
    assert aligndet.decision(0, 1) == 1
    assert aligndet.decision(1, 1) == 0
    assert aligndet.decision(0, 0) == 0
    with pytest.raises(ValueError):
        aligndet.decision(2, 0)
