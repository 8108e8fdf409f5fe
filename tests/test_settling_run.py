# ------------------------------------------------------------------------------
# test_settling_run.py  timing, phase response table and presets of osc_model
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import settling_run
from model.settling_run import Timing

FNOM = 800e6
T0 = 1 / FNOM
TREF = 8 * T0
VDD = 1.8


def trapezoid(time, starts, width, edge, high=VDD):
    """Pulses of the given width at half swing, with linear edges."""
    wave = np.zeros_like(time)
    for begin in starts:
        rise = np.clip((time - begin + edge / 2) / edge, 0, 1)
        fall = np.clip((time - begin - width + edge / 2) / edge, 0, 1)
        wave += high * (rise - fall)
    return wave


# ------------------------------------------------------------------------------
# delays
# ------------------------------------------------------------------------------
def test_delay_of_edges_a_known_time_after_others():
    earlier = np.arange(10) * T0
    later = earlier + 0.3e-9
    assert settling_run.modulo_delay(later, earlier, T0) == pytest.approx(0.3e-9, abs=1e-15)
    # the edges swapped read the rest of the period, not the same delay
    assert settling_run.modulo_delay(earlier[1:], later, T0) == pytest.approx(T0 - 0.3e-9,
                                                                              abs=1e-15)


def test_delay_folded_across_the_period_end():
    earlier = np.arange(10) * T0
    later = earlier + np.where(np.arange(10) % 2, 0.02e-9, T0 - 0.02e-9)
    found = settling_run.modulo_delay(later, earlier, T0)
    assert min(found, T0 - found) < 1e-15 + 1e-12


def test_delay_without_edges_fails():
    with pytest.raises(ValueError):
        settling_run.modulo_delay([], np.arange(3) * T0, T0)
    with pytest.raises(ValueError):
        settling_run.modulo_delay(np.arange(3) * T0, [], T0)


def test_pulse_and_pdref_against_the_source():
    time = np.arange(0, 3 * TREF, 1e-12)
    start = 0.2e-9
    inj = trapezoid(time, start + 0.6e-9 - 0.125e-9 + np.arange(3) * TREF, 0.25e-9, 40e-12)
    pdref = trapezoid(time, start + 1.2e-9 + np.arange(3) * TREF, TREF / 2, 60e-12)
    pulse, edge, width = settling_run.source_delays(time, inj, pdref, VDD, start, TREF)
    assert pulse == pytest.approx(0.6e-9, abs=1e-12)
    assert edge == pytest.approx(1.2e-9, abs=1e-12)
    assert width == pytest.approx(0.25e-9, abs=1e-12)


def test_source_delays_need_a_whole_pulse_and_an_edge():
    time = np.arange(0, TREF, 1e-12)
    flat = np.zeros_like(time)
    pdref = trapezoid(time, [1.2e-9], TREF / 2, 60e-12)
    with pytest.raises(ValueError):
        settling_run.source_delays(time, flat, pdref, VDD, 0.0, TREF)
    inj = trapezoid(time, [0.5e-9], 0.25e-9, 40e-12)
    with pytest.raises(ValueError):
        settling_run.source_delays(time, inj, flat, VDD, 0.0, TREF)


# ------------------------------------------------------------------------------
# phase response table
# ------------------------------------------------------------------------------
def table_points(lines):
    text = " ".join(line.lstrip("+ ") for line in lines)
    body = text[text.index("pwl(x,") + len("pwl(x,"):text.rindex(")}")]
    values = [float(word) for word in body.replace(",", " ").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_advance_table_repeats_every_half_period():
    phases = np.linspace(0, 0.5, 8, endpoint=False)
    advances = 1e-11 * np.sin(4 * np.pi * phases)
    lines = settling_run.advance_function(phases, advances)
    assert lines[0].startswith(".func osc_advance(x)")
    x, y = table_points(lines)
    assert np.all(np.diff(x) > 0)
    assert x[0] <= -0.9 and x[-1] >= 1.3
    for phase in (0.0625, 0.3125):
        expected = 1e-11 * np.sin(4 * np.pi * phase)
        for shift in (-1.0, -0.5, 0.0, 0.5, 1.0):
            assert np.interp(phase + shift, x, y) == pytest.approx(expected, abs=1e-18)


def test_advance_table_sorts_its_points():
    phases = np.array([0.3, 0.1, 0.2, 0.0, 0.4, 0.05, 0.15, 0.25])
    advances = 1e-12 * phases
    x, y = table_points(settling_run.advance_function(phases, advances))
    inside = (x >= 0) & (x < 0.5)
    assert np.allclose(y[inside], 1e-12 * x[inside])


# ------------------------------------------------------------------------------
# divider state and phase preset
# ------------------------------------------------------------------------------
ZERO = Timing(pulse=0.0, pdref=0.0, width=200e-12, buffer=0.0, divider=0.0)


def test_divider_lag_moves_45_degrees_a_ring_cycle():
    assert settling_run.divider_angle(0, 0.0, ZERO, FNOM) == pytest.approx(0.0)
    assert settling_run.divider_angle(1, 0.0, ZERO, FNOM) == pytest.approx(45.0)
    # a later pulse phase puts the ring, and div8 with it, earlier at the detector
    assert settling_run.divider_angle(0, 0.5, ZERO, FNOM) == pytest.approx(337.5)
    late_pdref = Timing(pulse=0.0, pdref=T0, width=200e-12, buffer=0.0, divider=0.0)
    assert settling_run.divider_angle(2, 0.0, late_pdref, FNOM) == pytest.approx(45.0)


def test_divider_state_picks_the_nearest_lag():
    count, half, error = settling_run.divider_state(0.0, 95.0, ZERO, FNOM)
    assert (count, half) == (2, 0.0)
    assert error == pytest.approx(-5.0)
    # the half-cycle flip puts div8 22.5 degrees earlier
    count, half, error = settling_run.divider_state(0.0, 70.0, ZERO, FNOM)
    assert (count, half) == (2, 0.5)
    assert error == pytest.approx(67.5 - 70.0)
    count, half, error = settling_run.divider_state(0.0, 80.0, ZERO, FNOM)
    assert (count, half) == (2, 0.0)
    assert error == pytest.approx(90.0 - 80.0)


def test_phase_preset_puts_the_first_pulse_at_psi():
    timing = Timing(pulse=0.6e-9, pdref=1.2e-9, width=250e-12, buffer=0.0, divider=0.0)
    found = settling_run.phase_preset(0.3, 0.0, timing, FNOM, TREF, track=0.0)
    theta = FNOM * timing.pulse + found["phi"]
    assert (theta - 0.3) % 1.0 == pytest.approx(0.0, abs=1e-12)
    assert found["hs"] == pytest.approx(np.sin(2 * np.pi * found["phi"]))
    assert found["hc"] == pytest.approx(np.cos(2 * np.pi * found["phi"]))
    moved = settling_run.phase_preset(0.3, T0 / 4, timing, FNOM, TREF, track=0.0)
    assert (found["phi"] - moved["phi"]) % 1.0 == pytest.approx(0.25)


def test_phase_preset_carries_the_trackers_lag():
    timing = Timing(pulse=0.0, pdref=0.0, width=250e-12, buffer=0.0, divider=0.0)
    track = 20e-12
    found = settling_run.phase_preset(0.0, 0.0, timing, FNOM, TREF, track=track)
    lag = np.arctan(2 * np.pi * FNOM * track)
    assert np.arctan2(found["hs"], found["hc"]) == pytest.approx(-lag)
    assert np.hypot(found["hs"], found["hc"]) == pytest.approx(np.cos(lag))
