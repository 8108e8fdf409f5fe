# ------------------------------------------------------------------------------
# test_stepcheck.py  phase-step responses with known answers
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import measure, stepcheck
from tests.test_edge_model import synthetic_loop

TREF = 10e-9
T0 = TREF / 8
STEP = -60e-12
ORIGIN = 1e-9
PSI = 0.3
LEVEL = 0.9


# ------------------------------------------------------------------------------
# synthetic runs
# ------------------------------------------------------------------------------
def decay(cycles, factor=0.58):
    """Ring delay before each moved pulse, from zero to the step."""
    return STEP * (1 - factor ** np.arange(cycles))


def swing(cycles, peak=3e-3):
    return peak * np.arange(cycles) * 0.8 ** np.arange(cycles) / 1.84


def run(before=8, after=34, delays=None, changes=None, step=STEP, ripple=4e-3, error=0.0):
    """Pulse centres, ring crossings and vctrl of an ideal step run.

    The ring is delayed by delays[n] between moved pulses n - 1 and n, and
    runs error fast between pulses, which the pulse takes back. vctrl sits
    changes[n] from its level between pulses n and n + 1, with a ripple that
    averages to zero over every cycle.
    """
    count = before + after + 1
    delays = decay(after + 1) if delays is None else delays
    changes = swing(after + 1) if changes is None else changes
    index = np.arange(count)
    pulses = ORIGIN + index * TREF + np.where(index >= before, step, 0.0)
    delay = np.concatenate([np.zeros(before), delays[:count - before]])

    crossings = ORIGIN - PSI * T0 + np.arange(-8, 8 * count + 8) * T0
    interval = np.clip(np.searchsorted(pulses, crossings), 0, count - 1)
    walk = error * (crossings - pulses[np.maximum(interval - 1, 0)])
    crossings = crossings + delay[interval] - walk

    t = np.arange(0, pulses[-1] + TREF, 5e-12)
    cycle = np.clip(np.searchsorted(pulses, t, side="right") - 1, 0, count - 2)
    length = np.diff(pulses)[cycle]
    level = np.concatenate([np.zeros(before), changes[:count - before]])[cycle]
    vctrl = LEVEL + level + ripple * np.sin(2 * np.pi * 8 * (t - pulses[cycle]) / length)
    step_time = ORIGIN + (before - 0.5) * TREF
    return pulses, crossings, t, vctrl, step_time


def measure_run(*parts, before=6, after=32, step=STEP):
    pulses, crossings, t, vctrl, step_time = parts
    return stepcheck.measured(pulses, crossings, t, vctrl, step_time, step, T0, TREF,
                              before, after)


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
def test_known_step_response():
    found = measure_run(*run())
    assert found.delay == pytest.approx(decay(32), abs=0.05e-12)
    assert found.delay[0] == pytest.approx(0.0, abs=0.05e-12)
    assert found.delay[-1] == pytest.approx(STEP, rel=1e-3)
    assert found.vctrl == pytest.approx(swing(32), abs=2e-6)
    assert found.delay_scatter < 0.05e-12
    assert found.vctrl_scatter < 2e-6


def test_known_response_agrees_with_itself():
    found = measure_run(*run())
    assert stepcheck.error_pct(found.delay, decay(32), STEP) < 0.1
    assert stepcheck.error_pct(found.vctrl, swing(32), stepcheck.excursion(found.vctrl)) < 0.2


def test_sawtooth_of_a_fast_ring():
    found = measure_run(*run(error=0.0043))
    assert found.delay == pytest.approx(decay(32), abs=0.5e-12)
    assert stepcheck.error_pct(found.delay, decay(32), STEP) < 1


def test_positive_step():
    found = measure_run(*run(step=80e-12, delays=-80 / 60 * decay(35)), step=80e-12)
    assert found.delay[-1] == pytest.approx(80e-12, rel=1e-3, abs=0)


def test_delay_across_the_wrap_of_psi():
    global PSI
    saved, PSI = PSI, 0.98
    try:
        found = measure_run(*run(step=60e-12, delays=-decay(35)), step=60e-12)
    finally:
        PSI = saved
    assert found.delay == pytest.approx(-decay(32), abs=0.05e-12)


def test_factor_of_two_both_orders():
    found = measure_run(*run())
    assert stepcheck.error_pct(found.delay, 2 * decay(32), STEP) == pytest.approx(100, abs=0.5)
    assert stepcheck.error_pct(found.delay, decay(32) / 2, STEP) == pytest.approx(50, abs=0.5)
    half = measure_run(*run(delays=decay(35) / 2))
    assert stepcheck.error_pct(half.delay, decay(32), STEP) == pytest.approx(50, abs=0.5)

    scale = stepcheck.excursion(found.vctrl)
    assert stepcheck.error_pct(found.vctrl, 2 * swing(32), scale) == pytest.approx(100, abs=0.5)
    assert stepcheck.error_pct(found.vctrl, swing(32) / 2, scale) == pytest.approx(50, abs=0.5)


def test_sign_flip():
    found = measure_run(*run())
    assert stepcheck.error_pct(found.delay, -decay(32), STEP) == pytest.approx(200, abs=1)
    scale = stepcheck.excursion(found.vctrl)
    assert stepcheck.error_pct(found.vctrl, -swing(32), scale) == pytest.approx(200, abs=1)


def test_excursion_keeps_its_sign():
    assert stepcheck.excursion([0.0, -3.0, 2.0]) == -3.0
    assert stepcheck.excursion([0.0, 2.0, -3.0]) == -3.0
    assert stepcheck.excursion([0.0, 3.0, -2.0]) == 3.0


def test_drift_of_the_tail():
    tail = np.r_[np.full(20, 5.0), 1.0 + 0.25 * np.arange(10)]
    assert stepcheck.drift(tail) == pytest.approx(0.25)
    assert stepcheck.drift(-tail) == pytest.approx(-0.25)
    with pytest.raises(ValueError, match="at least 10"):
        stepcheck.drift(np.arange(9.0))


def test_truncated_run_fails():
    pulses, crossings, t, vctrl, step_time = run(after=20)
    with pytest.raises(ValueError, match="after the step"):
        stepcheck.measured(pulses, crossings, t, vctrl, step_time, STEP, T0, TREF, 6, 32)


def test_missing_baseline_fails():
    pulses, crossings, t, vctrl, step_time = run(before=4)
    with pytest.raises(ValueError, match="before the step"):
        stepcheck.measured(pulses, crossings, t, vctrl, step_time, STEP, T0, TREF, 6, 32)


def test_lost_pulse_fails():
    pulses, crossings, t, vctrl, step_time = run()
    with pytest.raises(ValueError, match="spacing"):
        stepcheck.measured(np.delete(pulses, 20), crossings, t, vctrl, step_time, STEP, T0,
                           TREF, 6, 32)


def test_waveform_cut_short_fails():
    pulses, crossings, t, vctrl, step_time = run()
    keep = t < pulses[-3]
    with pytest.raises(ValueError, match="outside"):
        stepcheck.measured(pulses, crossings, t[keep], vctrl[keep], step_time, STEP, T0, TREF,
                           6, 32)


def test_comparison_needs_thirty_cycles():
    with pytest.raises(ValueError, match="at least 30"):
        stepcheck.error_pct(decay(29), decay(29), STEP)
    with pytest.raises(ValueError, match="cycles"):
        stepcheck.error_pct(decay(32), decay(31), STEP)
    with pytest.raises(ValueError, match="not finite"):
        stepcheck.error_pct(np.r_[decay(31), np.nan], decay(32), STEP)
    with pytest.raises(ValueError, match="scale"):
        stepcheck.error_pct(decay(32), decay(32), 0.0)


# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------
def test_model_trace_starts_at_the_step_and_follows_it():
    loop = synthetic_loop()
    prediction = loop.predict()
    locked = prediction["state"]
    psi, vctrl = loop.step_trace(STEP, 40, prediction=prediction)
    response = stepcheck.modelled(psi, vctrl, locked.psi, locked.vctrl, STEP, loop.t0)
    assert psi[0] == pytest.approx(locked.psi + STEP / loop.t0)
    assert response.delay[0] == pytest.approx(0.0, abs=1e-18)
    assert response.delay[-1] == pytest.approx(STEP, rel=0.05)
    assert np.all(np.diff(response.delay[:6]) < 0)

    errors = loop.phase_step(STEP, cycles=39, prediction=prediction)
    assert psi[1:] - locked.psi == pytest.approx(errors, abs=1e-12)


def test_model_vctrl_is_the_cycle_mean():
    loop = synthetic_loop()
    prediction = loop.predict()
    state = prediction["state"]
    moved = type(state)(state.psi + STEP / loop.t0, state.vctrl, state.node, state.code)
    _, vctrl = loop.step_trace(STEP, 3, prediction=prediction)
    following, mean = loop.advance(moved)
    assert vctrl[0] == mean
    assert loop.cycle(moved) == following


def test_stepped_source_moves_the_edges_after_the_step():
    start, stop, step_time = 0.3e-9, 12 * TREF, 5.5 * TREF
    times, levels = stepcheck.reference_knots(start, TREF, stop, step_time, STEP, 1.0, 200e-12)
    rises = measure.crossings(times, levels, 0.5, "rise")
    expected = start + 100e-12 + np.arange(rises.size) * TREF
    expected[expected - 100e-12 >= step_time] += STEP
    assert rises == pytest.approx(expected, abs=1e-15)
    assert levels[0] == 0.0


def test_stepped_source_starts_high_late_in_the_period():
    times, levels = stepcheck.reference_knots(7e-9, TREF, 3 * TREF, 1e-6, STEP, 1.0, 200e-12)
    assert levels[0] == 1.0
    falls = measure.crossings(times, levels, 0.5, "fall")
    assert falls[0] == pytest.approx(2e-9 + 100e-12, abs=1e-15)


def test_stepped_source_rejects_a_step_of_half_a_period():
    with pytest.raises(ValueError, match="half a period"):
        stepcheck.reference_knots(0.0, TREF, 3 * TREF, TREF, 4.9e-9, 1.0, 200e-12)


def test_pwl_line():
    text = stepcheck.pwl_source("vsource", "source", "0", [0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0],
                                per_line=2)
    assert text.splitlines() == ["vsource source 0 pwl(", "+ 0 0 1e-09 1", "+ 2e-09 0)"]
