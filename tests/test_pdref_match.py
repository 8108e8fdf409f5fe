# ------------------------------------------------------------------------------
# test_pdref_match.py  replica delay match measurement
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import pdref_match

PERIOD = 10e-9
CYCLES = 12
PS     = 1e-12


def grid(offset, period=PERIOD, count=CYCLES):
    return offset + period * np.arange(count)


# ------------------------------------------------------------------------------
# pulse centre
# ------------------------------------------------------------------------------
def test_pulse_centre_known():
    refclk = grid(1e-9)
    centre = pdref_match.pulse_centre(refclk, refclk + 70 * PS, refclk + 270 * PS)
    assert centre == pytest.approx(170 * PS, abs=0.01 * PS)


def test_pulse_centre_swapped_edges_fail():
    refclk = grid(1e-9, count=CYCLES + 1)
    with pytest.raises(ValueError, match="swapped"):
        pdref_match.pulse_centre(refclk, refclk[:-1] + 270 * PS, refclk + 70 * PS)


def test_pulse_centre_missing_fall_fails():
    refclk = grid(1e-9)
    with pytest.raises(ValueError, match="no pulse fall edge after"):
        pdref_match.pulse_centre(refclk, refclk + 70 * PS, (refclk + 270 * PS)[:-1])


def test_pulse_centre_empty_fails():
    with pytest.raises(ValueError, match="pulse rises: 0 edges"):
        pdref_match.pulse_centre(grid(1e-9), [], grid(1.3e-9))


# ------------------------------------------------------------------------------
# ripple divider trace
# ------------------------------------------------------------------------------
def test_traced_delay_known():
    clock_period = PERIOD / 8
    clk0 = grid(0.5e-9, clock_period, 8 * CYCLES)
    q1 = clk0[::2] + 110 * PS
    div4 = q1[::2] + 100 * PS
    div8 = div4[::2] + 190 * PS
    delay = pdref_match.traced_delay(div8, div4, q1, clk0)
    assert delay == pytest.approx(400 * PS, abs=0.01 * PS)


def test_traced_delay_picks_the_latest_cause():
    clock_period = PERIOD / 8
    clk0 = grid(0.5e-9, clock_period, 8 * CYCLES)
    output = clk0[4::8] + 300 * PS
    assert pdref_match.traced_delay(output, clk0) == pytest.approx(300 * PS, abs=0.01 * PS)


def test_traced_delay_without_cause_fails():
    with pytest.raises(ValueError, match="no stage 1 edge before"):
        pdref_match.traced_delay(grid(1e-9), grid(2e-9))


# ------------------------------------------------------------------------------
# replica edges
# ------------------------------------------------------------------------------
def test_replica_known():
    refclk = grid(1e-9)
    rises = refclk + 750 * PS
    falls = rises + 0.502 * PERIOD
    result = pdref_match.replica(refclk, rises, falls, PERIOD)
    assert result["delay"] == pytest.approx(750 * PS, abs=0.01 * PS)
    assert result["duty"] == pytest.approx(0.502, abs=1e-6)
    assert result["centre_shift"] == pytest.approx(10 * PS, abs=0.01 * PS)


def test_replica_short_duty_moves_the_centre_early():
    refclk = grid(1e-9)
    rises = refclk + 750 * PS
    result = pdref_match.replica(refclk, rises, rises + 0.496 * PERIOD, PERIOD)
    assert result["centre_shift"] == pytest.approx(-20 * PS, abs=0.01 * PS)


def test_replica_swapped_outputs_fail():
    refclk = grid(1e-9)
    rises = refclk + 750 * PS
    falls = rises + 0.5 * PERIOD
    with pytest.raises(ValueError, match="swapped"):
        pdref_match.replica(refclk, falls, rises + PERIOD, PERIOD)


def test_replica_wrong_rate_fails():
    refclk = grid(1e-9)
    rises = grid(1.75e-9, 2 * PERIOD, CYCLES // 2)
    with pytest.raises(ValueError, match="against a period"):
        pdref_match.replica(refclk, rises, rises + PERIOD, PERIOD)


def test_replica_truncated_fails():
    refclk = grid(1e-9)
    rises = refclk + 750 * PS
    with pytest.raises(ValueError, match="replica falls"):
        pdref_match.replica(refclk, rises, (rises + 0.5 * PERIOD)[:2], PERIOD)


# ------------------------------------------------------------------------------
# sign of dt
# ------------------------------------------------------------------------------
def test_dt_positive_when_replica_late():
    result = pdref_match.combine(760 * PS, 170 * PS, 160 * PS, 410 * PS)
    assert result["path"] == pytest.approx(740 * PS, abs=0.01 * PS)
    assert result["dt"] == pytest.approx(20 * PS, abs=0.01 * PS)


def test_dt_negative_when_replica_early():
    result = pdref_match.combine(720 * PS, 170 * PS, 160 * PS, 410 * PS)
    assert result["dt"] == pytest.approx(-20 * PS, abs=0.01 * PS)


def test_dt_from_edges_end_to_end():
    refclk = grid(1e-9)
    replica = pdref_match.replica(refclk, refclk + 755 * PS, refclk + 755 * PS + PERIOD / 2, PERIOD)
    pulse = pdref_match.pulse_centre(refclk, refclk + 75 * PS, refclk + 275 * PS)
    result = pdref_match.combine(replica["delay"], pulse, 160 * PS, 410 * PS)
    assert result["dt"] == pytest.approx(10 * PS, abs=0.01 * PS)


# ------------------------------------------------------------------------------
# clock duty
# ------------------------------------------------------------------------------
def test_duty_known():
    rises = grid(1e-9)
    assert pdref_match.duty(rises, rises + 0.47 * PERIOD) == pytest.approx(0.47, abs=1e-9)


def test_duty_missing_fall_fails():
    rises = grid(1e-9)
    with pytest.raises(ValueError, match="rises twice"):
        pdref_match.duty(rises, np.delete(rises + 0.5 * PERIOD, 4))
