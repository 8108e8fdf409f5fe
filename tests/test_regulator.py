# ------------------------------------------------------------------------------
# test_regulator.py  ring supply level and settling checks
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import regulator
from model.ngspice import SimulationError

PERIOD = 1.25e-9


# ------------------------------------------------------------------------------
# operating level
# ------------------------------------------------------------------------------
def test_level_is_read_from_the_log():
    text = "Circuit: level\nv(vring) = 1.517623e+00\nNote: done\n"
    assert regulator.operating_level(text) == pytest.approx(1.517623)


def test_missing_level_fails():
    with pytest.raises(SimulationError, match="found 0"):
        regulator.operating_level("Circuit: level\nNote: done\n")


def test_truncated_level_fails():
    with pytest.raises(SimulationError, match="found 0"):
        regulator.operating_level("v(vring) = \n")


def test_second_level_fails():
    with pytest.raises(SimulationError, match="found 2"):
        regulator.operating_level("v(vring) = 1.5\nv(vring) = 1.6\n")


# ------------------------------------------------------------------------------
# period means
# ------------------------------------------------------------------------------
def test_period_mean_removes_the_ripple():
    # 1.5 V with 20 mV of ripple at four times the period and a 3 mV step at 10 periods
    time = np.linspace(0.0, 20 * PERIOD, 20001)
    signal = 1.5 + 0.02 * np.sin(2 * np.pi * 4 * time / PERIOD) + 0.003 * (time >= 10 * PERIOD)
    edges = np.arange(0.0, 20.5 * PERIOD, PERIOD)
    ends, means = regulator.period_means(time, signal, edges)
    assert ends[0] == pytest.approx(PERIOD)
    assert means[:10] == pytest.approx(1.5, abs=1e-5)
    assert means[10:] == pytest.approx(1.503, abs=1e-5)


def test_edge_outside_the_waveform_fails():
    time = np.linspace(0.0, 5 * PERIOD, 501)
    with pytest.raises(SimulationError, match="outside the waveform"):
        regulator.period_means(time, np.ones_like(time), [PERIOD, 6 * PERIOD])


def test_empty_waveform_fails():
    with pytest.raises(SimulationError, match="holds 0 times"):
        regulator.period_means([], [], [0.0, PERIOD])


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------
def decay(amplitude, tau, start=10e-9, stop=80e-9, step=0.5e-9):
    times = np.arange(0.0, stop, step)
    values = 1.5 + amplitude * np.exp(-np.clip(times - start, 0.0, None) / tau) * (times >= start)
    return times, values


def test_settle_time_of_an_exponential():
    # 20 mV decaying with 4 ns reaches 1 mV after 4 ln(20) = 12.0 ns
    times, values = decay(0.02, 4e-9)
    settle, final = regulator.settle_time(times, values, 10e-9, 1e-3)
    assert settle == pytest.approx(4e-9 * np.log(20), abs=0.6e-9)
    assert final == pytest.approx(1.5, abs=1e-6)


def test_settle_time_scales_with_the_time_constant():
    short, _ = regulator.settle_time(*decay(0.02, 2e-9), 10e-9, 1e-3)
    long, _ = regulator.settle_time(*decay(0.02, 4e-9), 10e-9, 1e-3)
    assert long == pytest.approx(2 * short, rel=0.1)


def test_settle_time_of_either_sign():
    rising, _ = regulator.settle_time(*decay(0.02, 4e-9), 10e-9, 1e-3)
    falling, _ = regulator.settle_time(*decay(-0.02, 4e-9), 10e-9, 1e-3)
    assert rising == pytest.approx(falling)


def test_slow_drift_fails():
    # 20 mV with 100 ns: the halves of the last 14 ns differ by about 0.7 mV
    times, values = decay(0.02, 100e-9)
    with pytest.raises(SimulationError, match="still drifting"):
        regulator.settle_time(times, values, 10e-9, 1e-3)


def test_spike_at_the_end_fails():
    times, values = decay(0.02, 4e-9)
    values[-5] += 0.005
    values[-6] -= 0.005
    with pytest.raises(SimulationError, match="still outside"):
        regulator.settle_time(times, values, 10e-9, 1e-3)


def test_too_few_samples_fail():
    times, values = decay(0.02, 4e-9, stop=14e-9)
    with pytest.raises(SimulationError, match="too few samples"):
        regulator.settle_time(times, values, 10e-9, 1e-3)


def test_window_mean_and_empty_window():
    times = np.arange(0.0, 10e-9, 1e-9)
    values = np.where(times < 5e-9, 1.0, 2.0)
    assert regulator.window_mean(times, values, 5e-9, 9e-9) == pytest.approx(2.0)
    assert regulator.window_mean(times, values, 0.0, 4e-9) == pytest.approx(1.0)
    with pytest.raises(SimulationError, match="fewer than two samples"):
        regulator.window_mean(times, values, 20e-9, 30e-9)
