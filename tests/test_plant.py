# ------------------------------------------------------------------------------
# test_plant.py  cycle-by-cycle plant on a synthetic loop
# ------------------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import params as parameters
from model.edge_model import Amplifier, Detector, Filter, Injection, Loop, Ring
from model.plant import Controls, Plant, band_frequency, code_value, lock_taps

FREF   = 100e6
TREF   = 1 / FREF
MIDDLE = 0.9
BAND   = 13
MID    = 128                  # vref mid-scale code

HOLD   = Controls(bias_en=1, ftl_hold=1, inj_en=0, band=BAND, vref_code=MID)
TRACK  = Controls(bias_en=1, ftl_hold=0, inj_en=0, band=BAND, vref_code=MID)
INJECT = Controls(bias_en=1, ftl_hold=0, inj_en=1, band=BAND, vref_code=MID)


# ------------------------------------------------------------------------------
# Synthetic loop
# ------------------------------------------------------------------------------
def synthetic(error=0.0015, bands=None):
    """Loop near the tt fit: K_PD 0.3 V/rad, gain 2.8, 174 MHz/V, a = 0.037, 0.5% hold."""
    lags = np.linspace(-np.pi, np.pi, 32, endpoint=False)
    phases = np.linspace(0, 0.5, 24, endpoint=False)
    ring = Ring(code=BAND, vctrl=MIDDLE, frequency=8 * FREF * (1 + error), kvco=173.8e6,
                kvdd=100e6, vdd=1.8)
    loop = Loop(detector=Detector(phases=lags, volts=0.3 * np.sin(lags), null=0.0, slope=0.3),
                amplifier=Amplifier(vref=np.array([0.6, 0.9, 1.2]), gain=np.full(3, 2.8),
                                    offset=np.zeros(3), low=0.1, high=1.7),
                loop_filter=Filter(r1=485.8e3, r2=18.7e3, c=20e-12, c3=0.5e-12),
                ring=ring,
                injection=Injection(phases=phases, advances=-50e-12 * np.sin(4 * np.pi * phases),
                                    period=1.25e-9),
                dac=np.linspace(0.55, 1.25, 256), fref=FREF)
    loop.detector.null = loop.design_null
    if bands is None:
        bands = {0: 1.25e9, 8: 0.95e9, BAND: ring.frequency, 14: 0.78e9, 63: 0.5e9}
    return {"loop": loop, "bands": bands, "generator": "synthetic"}


def run(plant, controls, cycles):
    return [plant.step(controls) for _ in range(cycles)]


def rising(cycles):
    return sum(sum(1 for index in range(len(cycle.div4_toggles))
                   if (cycle.div4_level + index) % 2 == 0) for cycle in cycles)


def absolute_toggles(cycles):
    return np.concatenate([np.array(cycle.div4_toggles) + index * TREF
                           for index, cycle in enumerate(cycles)])


# ------------------------------------------------------------------------------
# Forced ring and taps
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("error, low, high", [(0.01, 517, 518), (-0.01, 506, 507)])
def test_forced_div4_runs_at_twice_fref(error, low, high):
    plant = Plant(synthetic(), seed=3)
    run(plant, HOLD, 20)
    plant.force(error)
    cycles = run(plant, TRACK, 128)
    toggles = absolute_toggles(cycles)
    assert low <= len(toggles) <= high
    assert np.diff(toggles) == pytest.approx(1 / (4 * FREF * (1 + error)), rel=1e-9)
    assert 256 * (1 + error) - 1 <= rising(cycles) <= 256 * (1 + error) + 1


def test_forced_div4_at_62_5_mhz():
    plant = Plant(synthetic(), fref=62.5e6, seed=2)
    run(plant, HOLD, 20)
    plant.force(0.0)
    cycles = run(plant, TRACK, 64)
    assert len(absolute_toggles(cycles)) == 256
    assert all(len(cycle.div4_toggles) == 4 for cycle in cycles)


def test_tap_code_counts_lock_points():
    values = [code_value(lock_taps(u)) for u in range(40)]
    offsets = {(value - u) % 16 for u, value in enumerate(values)}
    assert offsets == {1}
    assert [lock_taps(u + 0.49) for u in range(16)] == [lock_taps(u) for u in range(16)]
    assert [lock_taps(u - 0.49) for u in range(16)] == [lock_taps(u) for u in range(16)]


def test_tap_edges_of_the_divider():
    # div2 rises at u = 0.5, div4 at 2.5, div8 at 6.5, pol3 falls at 0.5 and rises at 1.5
    assert lock_taps(0.49)[2] == 0 and lock_taps(0.51)[2] == 1
    assert lock_taps(2.49)[1] == 0 and lock_taps(2.51)[1] == 1
    assert lock_taps(6.49)[0] == 0 and lock_taps(6.51)[0] == 1
    assert lock_taps(0.49)[3] == 1 and lock_taps(0.51)[3] == 0 and lock_taps(1.51)[3] == 1


@pytest.mark.parametrize("half_periods", [1, -1])
def test_slip_of_half_a_period_moves_one_lock_point(half_periods):
    plant = Plant(synthetic(), seed=5)
    run(plant, HOLD, 20)
    plant.force(0.0)
    before = run(plant, TRACK, 4)[-1]
    plant.slip(half_periods)
    after = run(plant, TRACK, 4)[-1]
    assert (code_value(after.code) - code_value(before.code)) % 16 == half_periods % 16
    assert (after.lock_point - before.lock_point) % 16 == half_periods % 16
    assert (code_value(after.code) - after.lock_point) % 16 == \
        (code_value(before.code) - before.lock_point) % 16


def test_code_div4_agrees_with_the_toggles():
    plant = Plant(synthetic(error=0.02), seed=7)
    cycles = run(plant, HOLD, 64) + run(plant, TRACK, 200)
    for cycle, following in zip(cycles[:-1], cycles[1:]):
        end = (cycle.div4_level + len(cycle.div4_toggles)) % 2
        assert end == following.div4_level
        if cycle.running:
            assert cycle.code[1] == end


# ------------------------------------------------------------------------------
# Precharge, bias and comparators
# ------------------------------------------------------------------------------
def test_precharge_from_zero():
    plant = Plant(synthetic(), seed=1)
    vref = plant.loop.dac[MID]
    cycles = run(plant, HOLD, 75)
    assert abs(cycles[7].vctrl - vref) > 1e-3
    assert cycles[14].vctrl == pytest.approx(vref * (1 - np.exp(-2)), abs=1e-9)
    assert abs(cycles[74].vctrl - vref) < 1e-3


def test_bias_start_stops_the_ring_for_110_ns():
    plant = Plant(synthetic(), seed=1)
    cycles = run(plant, HOLD, 20)
    assert not any(cycle.running or cycle.div4_toggles for cycle in cycles[:11])
    assert all(cycle.running for cycle in cycles[11:])
    assert cycles[11].div4_toggles and cycles[11].div4_toggles[-1] < TREF


def test_comparators_follow_vctrl():
    plant = Plant(synthetic(), seed=1)
    low = run(plant, HOLD, 200)[-1]
    assert (low.ctrl_lo, low.ctrl_hi, low.ctrl_up) == (0, 0, 0)
    plant.vctrl = plant.node = plant.v_lo - 0.05
    below = plant.step(Controls(1, 0, 0, BAND, 32))
    assert (below.ctrl_lo, below.ctrl_hi, below.ctrl_up) == (1, 0, 0)
    plant.vctrl = plant.node = plant.v_hi + 0.05
    above = plant.step(Controls(1, 0, 0, BAND, 32))
    assert (above.ctrl_lo, above.ctrl_hi, above.ctrl_up) == (0, 1, 1)


# ------------------------------------------------------------------------------
# Band model
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_bands_interpolate_in_period(order):
    measured = {0: 1.25e9, 21: 0.9e9, 63: 0.5e9}
    bands = dict(list(measured.items())[::order])
    assert band_frequency(bands, 42) == pytest.approx(1 / (0.5 / 0.9e9 + 0.5 / 0.5e9), rel=1e-12)
    assert band_frequency(bands, 7) == pytest.approx(1 / (2 / 3 / 1.25e9 + 1 / 3 / 0.9e9),
                                                     rel=1e-12, abs=0)
    values = [band_frequency(bands, code) for code in (0, 7, 21, 42, 63)]
    assert all(np.diff(values) < 0)


def test_band_ring_scales_from_the_fitted_band():
    plant = Plant(synthetic(), seed=1)
    fitted = plant.params["loop"].ring
    assert plant.ring(BAND) == fitted
    faster = plant.ring(8)
    slower = plant.ring(14)
    assert faster.frequency_at(MIDDLE) == pytest.approx(0.95e9, rel=1e-12)
    assert slower.frequency_at(MIDDLE) == pytest.approx(0.78e9, rel=1e-12)
    assert faster.kvco == pytest.approx(fitted.kvco * 0.95e9 / fitted.frequency, rel=1e-12)
    assert slower.kvco < fitted.kvco < faster.kvco


def test_free_ring_count_follows_the_band():
    plant = Plant(synthetic(), seed=1)
    run(plant, replace(HOLD, band=8), 80)
    cycles = run(plant, replace(HOLD, band=8), 128)
    vref = plant.loop.dac[MID]
    frequency = 0.95e9 * (1 + 173.8e6 / (8 * FREF * 1.0015) * (vref - MIDDLE))
    assert rising(cycles) == pytest.approx(128 * frequency / (4 * FREF), abs=1)


# ------------------------------------------------------------------------------
# Loop and knobs
# ------------------------------------------------------------------------------
def test_track_and_inject_hold_one_lock_point():
    plant = Plant(synthetic(), seed=4)
    run(plant, HOLD, 64)
    run(plant, TRACK, 1500)
    cycles = run(plant, INJECT, 600)
    tail = cycles[-128:]
    assert len({cycle.code for cycle in tail}) == 1
    assert rising(tail) == 256
    assert abs(tail[-1].error) < 0.005


def test_other_rate_scales_the_pulse_with_the_ring_period():
    fitted = synthetic()
    plant = Plant(fitted, fref=62.5e6, seed=1)
    assert plant.loop.fref == 62.5e6
    assert plant.loop.injection.advances == pytest.approx(fitted["loop"].injection.advances * 1.6)
    assert plant.loop.injection.period == pytest.approx(2e-9)
    assert plant.loop.loop_filter is fitted["loop"].loop_filter


def test_stop_and_start():
    plant = Plant(synthetic(), seed=1)
    run(plant, HOLD, 20)
    plant.stop()
    stopped = run(plant, TRACK, 10)
    assert not any(cycle.running or cycle.div4_toggles for cycle in stopped)
    assert len({cycle.code for cycle in stopped}) == 1
    plant.start()
    assert plant.step(TRACK).running


def test_knobs_reach_the_loop():
    plant = Plant(synthetic(), seed=1)
    plant.kvco_scale = 0.5
    plant.offset = 0.01
    loop = plant.loop_at(BAND)
    fitted = plant.params["loop"].ring
    assert loop.ring.kvco == pytest.approx(fitted.kvco * 0.5 * 1.01)
    assert loop.ring.frequency == pytest.approx(fitted.frequency * 1.01)
    plant.ftl_gain = 0.0
    assert plant.loop_at(BAND).detector.output(0.5) == 0.0


def test_zero_ftl_gain_leaves_the_ring_at_vref():
    plant = Plant(synthetic(error=0.02), seed=1)
    plant.ftl_gain = 0.0
    run(plant, HOLD, 150)
    last = run(plant, TRACK, 400)[-1]
    assert last.vctrl == pytest.approx(plant.loop.dac[MID], abs=1e-4)
    assert last.error == pytest.approx(plant.loop_at(BAND).error(plant.loop.dac[MID]), abs=1e-6)


def test_seed_sets_band_and_phase():
    first, again, other = (Plant(synthetic(), seed=seed) for seed in (1, 1, 2))
    assert (first.band, first.psi) == (again.band, again.psi)
    assert (first.band, first.psi) != (other.band, other.psi)
    assert Plant(synthetic(), seed=1, band=40).band == 40
    assert first.vctrl == 0.0


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
def test_plant_from_a_file(tmp_path):
    fitted = synthetic()
    path = parameters.dump(fitted["loop"], fitted["bands"], tmp_path / "loop.json", "test")
    plant = Plant(parameters.load(path), seed=4)
    direct = Plant(fitted, seed=4)
    for controls in [HOLD] * 64 + [TRACK] * 200:
        assert plant.step(controls) == direct.step(controls)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        Plant(parameters.load(tmp_path / "absent.json"))


def test_truncated_parameter_file_fails(tmp_path):
    fitted = synthetic()
    path = parameters.dump(fitted["loop"], fitted["bands"], tmp_path / "loop.json", "test")
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(parameters.ParameterError):
        Plant(parameters.load(path))


# ------------------------------------------------------------------------------
# Design plants
# ------------------------------------------------------------------------------
from bench.logic import DESIGN, SPREADS, write_plants  # noqa: E402
from model.plant import design_params  # noqa: E402


def test_design_plant_holds_its_values():
    """K_PD, beta at the stable zero, the hold range, the band step and the
    band nearest 800 MHz come out of the plant as stated."""
    plant = design_params(DESIGN)
    loop, bands = plant["loop"], plant["bands"]
    zero, beta = loop.zero
    slow, fast = loop.injection.hold_pct(loop.ratio)
    assert beta == pytest.approx(DESIGN["beta"], rel=0.01)
    assert zero == pytest.approx(DESIGN["zero"], abs=1e-3)
    assert slow == pytest.approx(fast) and slow == pytest.approx(100 * DESIGN["beta"] / (4 * np.pi * 8), rel=0.01)
    assert loop.detector.output(0.1) == pytest.approx(0.03, rel=1e-6)
    assert loop.detector.output(-0.1) == pytest.approx(-0.03, rel=1e-6)
    assert bands[0] / bands[1] == pytest.approx(1 + DESIGN["top_step"])
    assert bands[0] > bands[1] > bands[63]
    assert abs(loop.ring.frequency / 800e6 - 1) < DESIGN["top_step"] / 2
    assert loop.a == pytest.approx(0.05)
    assert loop.dac[0] == DESIGN["v_lo"] and loop.dac[-1] == DESIGN["v_hi"] and len(loop.dac) == 256


def test_design_plant_without_a_value_fails():
    values = dict(DESIGN)
    del values["beta"]
    with pytest.raises(ValueError, match="beta"):
        design_params(values)


@pytest.mark.parametrize("name", list(SPREADS))
def test_design_plant_tracks_and_locks(name, tmp_path):
    loaded = parameters.load(write_plants(tmp_path)[name])
    plant = Plant(loaded, seed=2)
    band = loaded["loop"].ring.code
    run(plant, replace(HOLD, band=band), 64)
    run(plant, replace(TRACK, band=band), 1500)
    tail = run(plant, replace(INJECT, band=band), 600)[-128:]
    assert len({cycle.code for cycle in tail}) == 1
    assert rising(tail) == 256
    assert not any(cycle.ctrl_lo or cycle.ctrl_hi for cycle in tail)


def test_stuck_detector_ignores_the_edge():
    plant = Plant(synthetic(error=0.0), seed=3)
    plant.align_stuck = 1
    cycles = run(plant, INJECT, 8) + run(plant, replace(INJECT, align_chop=1), 8)
    assert {cycle.align_late for cycle in cycles} == {1}
    plant.align_stuck = 0
    assert {cycle.align_late for cycle in run(plant, HOLD, 4)} == {0}
