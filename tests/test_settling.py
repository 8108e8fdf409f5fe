# ------------------------------------------------------------------------------
# test_settling.py  tracking-loop drift and the jitter still to come
# ------------------------------------------------------------------------------
from dataclasses import replace

import numpy as np
import pytest

from model import settling
from model.edge_model import State
from tests.test_edge_model import synthetic_loop

FREF = 100e6

# vctrl means over 250 ns slices of the landed loop deck at tt, carried on to
# 2.5 us (Design review, R47), in mV; DJ went from 15.1 ps at 0.26 us to
# 19.5 ps at 2.28 us and about 27 ps once settled.
LONG_RUN_TT = [912.457, 912.810, 913.141, 913.447, 913.740, 914.014, 914.273, 914.519,
               914.749, 914.967]
SLICE = 250e-9
TAU_TT = 4.4e-6
KVCO_TT = 177e6


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------
def test_drift_of_a_known_ramp():
    times = np.arange(20) * 10e-9
    assert settling.drift_rate(times, 0.9 + 2e3 * times) == pytest.approx(2e3, rel=1e-9)
    assert settling.drift_rate(times, 0.9 - 2e3 * times) == pytest.approx(-2e3, rel=1e-9)


def test_drift_needs_rising_times_and_equal_lengths():
    with pytest.raises(ValueError):
        settling.drift_rate([0.0, 2e-9, 1e-9], [0.9, 0.9, 0.9])
    with pytest.raises(ValueError):
        settling.drift_rate([0.0, 1e-9, 2e-9], [0.9, 0.9])
    with pytest.raises(ValueError):
        settling.drift_rate([0.0, 1e-9], [0.9, 0.9])
    with pytest.raises(ValueError):
        settling.drift_rate([0.0, 1e-9, 2e-9], [0.9, np.nan, 0.9])


def test_remaining_needs_a_time_constant():
    assert settling.remaining(1e3, 4e-6) == pytest.approx(4e-3)
    with pytest.raises(ValueError):
        settling.remaining(1e3, 0.0)
    with pytest.raises(ValueError):
        settling.remaining(np.inf, 4e-6)


# ------------------------------------------------------------------------------
# Jitter still to come
# ------------------------------------------------------------------------------
def test_two_picoseconds_a_millivolt_at_tt():
    # 8 x (177 MHz/V x 1 mV / 800 MHz) x 1.25 ns
    assert settling.dj_change_ps(1e-3, KVCO_TT, FREF) == pytest.approx(2.2125, rel=1e-6)
    assert settling.dj_change_ps(-1e-3, KVCO_TT, FREF) == pytest.approx(2.2125, rel=1e-6)
    assert settling.dj_change_ps(1e-3, 2 * KVCO_TT, FREF) == pytest.approx(4.425, rel=1e-6)
    assert settling.dj_change_ps(1e-3, KVCO_TT, 62.5e6) == pytest.approx(
        2.2125 * (100 / 62.5) ** 2, rel=1e-6)
    with pytest.raises(ValueError):
        settling.dj_change_ps(1e-3, -KVCO_TT, FREF)


def test_long_run_at_tt_was_far_from_settled():
    # the first two microseconds of the long run drift 0.3 mV a slice, which at
    # 4.4 us leaves about 6 mV and 12 ps of DJ, as the run itself went on to show
    times = (np.arange(len(LONG_RUN_TT)) + 0.5) * SLICE
    rate = settling.drift_rate(times[:3], np.array(LONG_RUN_TT[:3]) * 1e-3)
    change = settling.dj_change_ps(settling.remaining(rate, TAU_TT), KVCO_TT, FREF)
    assert 10.0 < change < 16.0
    assert change > 3.0

    # later slices drift less, and the change still to come falls with them
    late = settling.drift_rate(times[-3:], np.array(LONG_RUN_TT[-3:]) * 1e-3)
    assert 0 < late < rate


def test_cycle_times_are_centres():
    assert np.allclose(settling.cycle_times([0.0, 10e-9, 20e-9]), [5e-9, 15e-9])
    with pytest.raises(ValueError):
        settling.cycle_times([0.0])


# ------------------------------------------------------------------------------
# Slow mode of the model
# ------------------------------------------------------------------------------
def test_slow_mode_matches_the_decay_of_a_run():
    loop = synthetic_loop()
    locked = loop.equilibrium(32)
    tau = loop.slow_mode(locked)
    assert tau > 10 * loop.tref

    # a vctrl and node offset decays at the slow mode once the fast ones are gone
    state = replace(locked, vctrl=locked.vctrl + 2e-3, node=locked.node + 2e-3)
    _, trace = loop.run(state, 4000)
    error = np.abs(trace[:, 1] - locked.vctrl)
    first, last = 1000, 3000
    measured = (last - first) * loop.tref / np.log(error[first] / error[last])
    assert measured == pytest.approx(tau, rel=0.05)


def test_slow_mode_refuses_an_unstable_map():
    loop = synthetic_loop()
    locked = loop.equilibrium(32)
    unstable = State(locked.psi + 0.25, locked.vctrl, locked.node, locked.code)
    with pytest.raises(ValueError):
        loop.slow_mode(unstable)
