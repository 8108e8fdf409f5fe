# ------------------------------------------------------------------------------
# test_dac.py  DAC code bits, ramp figures and correction per step
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
import pytest

from model import dac

STEP  = 2.75e-3
RATIO = 8
T0    = 1 / (RATIO * 100e6)


def ramp(step=STEP, start=0.55):
    return start + step * np.arange(dac.CODES)


# ------------------------------------------------------------------------------
# code bits
# ------------------------------------------------------------------------------
def test_bits_are_lsb_first_in_port_order():
    assert dac.INPUTS[:3] == ("fine0", "fine1", "code0")
    assert dac.bits(1) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert dac.bits(2) == [0, 1, 0, 0, 0, 0, 0, 0]
    assert dac.bits(4) == [0, 0, 1, 0, 0, 0, 0, 0]
    assert dac.bits(128) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert dac.bits(255) == [1] * 8


def test_coarse_code_has_fine_bits_low():
    assert dac.coarse_code(1) == 4
    assert dac.coarse_code(63) == 252
    assert dac.bits(dac.coarse_code(32))[:2] == [0, 0]


@pytest.mark.parametrize("code", [-1, 256, 3.0, "7"])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError, match="not 0 to 255"):
        dac.bits(code)


def test_coarse_code_out_of_range_fails():
    with pytest.raises(ValueError, match="not 0 to 63"):
        dac.coarse_code(64)


# ------------------------------------------------------------------------------
# ramp levels
# ------------------------------------------------------------------------------
def staircase(levels, width=200e-9, points=40, lead=100e-9):
    starts = lead + width * np.arange(len(levels))
    time = np.linspace(0, starts[-1] + width, points * (len(levels) + 1))
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, None)
    value = np.asarray(levels)[index]
    return time, value, starts, width


def test_step_levels_read_each_step():
    levels = [0.6, 0.9, 0.7]
    time, value, starts, width = staircase(levels)
    assert dac.step_levels(time, value, starts, width) == pytest.approx(levels, abs=1e-12)


def test_step_levels_read_the_end_of_the_step():
    time, value, starts, width = staircase([0.6, 0.9])
    value = value + np.where(time < starts[1] + 0.5 * width, 0.0, 0.05) * (time > starts[1])
    assert dac.step_levels(time, value, starts, width)[1] == pytest.approx(0.95, abs=1e-12)


def test_step_levels_truncated_run_fails():
    time, value, starts, width = staircase([0.6, 0.9, 0.7])
    keep = time < starts[2] + 0.5 * width
    with pytest.raises(ValueError, match="no samples in step 2"):
        dac.step_levels(time[keep], value[keep], starts, width)
    with pytest.raises(ValueError, match="shape"):
        dac.step_levels(time, value[:-1], starts, width)


# ------------------------------------------------------------------------------
# ladder figures
# ------------------------------------------------------------------------------
def test_ideal_ramp_steps():
    figures = dac.ladder(ramp())
    assert figures["fine_mean"] == pytest.approx(STEP, rel=1e-9)
    assert figures["coarse_mean"] == pytest.approx(4 * STEP, rel=1e-9)
    assert figures["fine_min"] == pytest.approx(STEP, rel=1e-9)
    assert figures["dnl"] == pytest.approx(0, abs=1e-9)
    assert figures["inl"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("code", [3, 200])
def test_one_wide_step_sets_dnl_and_largest_step(code):
    levels = ramp()
    levels[code + 1:] += 0.5 * STEP
    figures = dac.ladder(levels)
    lsb = STEP * 255.5 / 255
    assert figures["lsb"] == pytest.approx(lsb, rel=1e-9)
    assert figures["fine_max"] == pytest.approx(1.5 * STEP, rel=1e-9)
    assert figures["dnl"] == pytest.approx(1.5 * STEP / lsb - 1, rel=1e-9)
    assert figures["coarse_max"] == pytest.approx(4.5 * STEP, rel=1e-9)
    assert figures["coarse_min"] == pytest.approx(4 * STEP, rel=1e-9)


@pytest.mark.parametrize("code", [10, 240])
def test_falling_step_shows_as_least_step(code):
    levels = ramp()
    levels[code + 1:] -= 1.25 * STEP
    figures = dac.ladder(levels)
    assert figures["fine_min"] == pytest.approx(-0.25 * STEP, rel=1e-9)
    assert figures["fine_min"] < 0


def test_inl_of_a_bowed_ramp():
    codes = np.arange(dac.CODES)
    bow = 0.4 * STEP * np.sin(np.pi * codes / 255)
    figures = dac.ladder(ramp() + bow)
    assert figures["inl"] == pytest.approx(0.4, rel=1e-3)


def test_short_falling_or_broken_ramp_fails():
    with pytest.raises(ValueError, match="255 DAC levels, 256 expected"):
        dac.ladder(ramp()[:-1])
    with pytest.raises(ValueError, match="does not rise"):
        dac.ladder(ramp()[::-1])
    levels = ramp()
    levels[7] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        dac.ladder(levels)


# ------------------------------------------------------------------------------
# correction per pulse
# ------------------------------------------------------------------------------
@dataclass
class LinearLoop:
    """Locked vctrl twice vref and an error of gain per volt of vctrl."""
    dac: np.ndarray
    gain: float = 1e-3
    unlocked: tuple = ()

    @dataclass
    class Point:
        vctrl: float

    def equilibrium(self, code, inject=True):
        assert inject
        return None if code in self.unlocked else self.Point(2 * self.dac[code])

    def error(self, vctrl):
        return self.gain * vctrl


def coarse_levels(count=5, step=4 * STEP):
    return 0.55 + step * np.arange(count)


@pytest.mark.parametrize("gain", [1e-3, -1e-3])
def test_error_slope_of_a_linear_loop(gain):
    slopes = dac.error_slopes(LinearLoop(np.zeros(1), gain=gain), coarse_levels())
    assert slopes == pytest.approx(np.full(4, 2 * gain), rel=1e-9)


def test_unlocked_codes_leave_their_segments_out():
    slopes = dac.error_slopes(LinearLoop(np.zeros(1), unlocked=(0, 3)), coarse_levels())
    assert np.isnan(slopes[[0, 2, 3]]).all()
    assert slopes[1] == pytest.approx(2e-3, rel=1e-9)


def test_no_locked_segment_or_bad_levels_fail():
    with pytest.raises(ValueError, match="no two neighbouring"):
        dac.error_slopes(LinearLoop(np.zeros(1), unlocked=(0, 2, 4)), coarse_levels())
    with pytest.raises(ValueError, match="at least 2"):
        dac.error_slopes(LinearLoop(np.zeros(1)), coarse_levels(1))
    with pytest.raises(ValueError, match="do not rise"):
        dac.error_slopes(LinearLoop(np.zeros(1)), coarse_levels()[::-1])


def test_correction_is_n_eps_t0():
    # 0.1 per volt over 2.5 mV is an error of 2.5e-4, 2.5 ps a pulse at 800 MHz
    ps = dac.correction([0.1], np.full(7, 2.5e-3), RATIO, T0)
    assert ps * 1e12 == pytest.approx(np.full(7, 2.5), rel=1e-9)


@pytest.mark.parametrize("slopes", [(0.1, -0.3), (-0.3, 0.1)])
def test_correction_takes_the_slope_of_its_segment(slopes):
    steps = np.full(11, 2.5e-3)
    steps[9] = 5e-3
    ps = dac.correction(slopes, steps, RATIO, T0) * 1e12
    first, last = (abs(slope) * 25 for slope in slopes)
    assert ps[:4] == pytest.approx([first] * 4, rel=1e-9)
    assert ps[4:8] == pytest.approx([last] * 4, rel=1e-9)
    assert ps[8] == pytest.approx(last, rel=1e-9)
    assert ps[9] == pytest.approx(2 * last, rel=1e-9)


def test_correction_with_wrong_lengths_fails():
    with pytest.raises(ValueError, match="10 fine steps for 2"):
        dac.correction([0.1, 0.2], np.full(10, 2.5e-3), RATIO, T0)
    with pytest.raises(ValueError, match="no error slopes"):
        dac.correction([], np.full(3, 2.5e-3), RATIO, T0)


def test_design_loop_step_moves_the_error_as_the_model_notes_say():
    from bench.logic import DESIGN
    from model.plant import design_params

    loop = design_params(DESIGN)["loop"]
    coarse = loop.dac[::len(loop.dac) // dac.COARSE]
    slopes = dac.error_slopes(loop, coarse)
    per_step = np.abs(slopes[np.isfinite(slopes)]) * np.diff(coarse).mean()
    assert np.count_nonzero(np.isfinite(slopes)) > 40
    assert 0.05e-2 < per_step.max() < 0.15e-2
