# ------------------------------------------------------------------------------
# test_loop_sources.py  the loop bench's reference and chop sources
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import loop  # noqa: E402
from model.ngspice import SimulationError  # noqa: E402

RATE = loop.Rate(loop.FREF)
PS   = 1e-12


def pulse_delay(line):
    """Delay of a PULSE source line, its third argument."""
    arguments = re.search(r"pulse\(([^)]*)\)", line).group(1).split()
    return float(arguments[2])


@pytest.mark.parametrize("start", [50 * PS, -50 * PS, 0.6e-9])
def test_chop_rises_one_period_after_start(start):
    # low for the first reference cycle from start, then high for the next
    delay = pulse_delay(loop.chop_source(start, RATE))
    assert delay == pytest.approx(start + RATE.tref + loop.CHOP_DELAY, abs=1e-15)


def test_chop_start_early_and_late_differ_by_their_gap():
    early = pulse_delay(loop.chop_source(-50 * PS, RATE))
    late = pulse_delay(loop.chop_source(50 * PS, RATE))
    assert late - early == pytest.approx(100 * PS, abs=1e-15)


@pytest.mark.parametrize("start", [-RATE.tref, RATE.tref, 2 * RATE.tref])
def test_chop_start_a_period_away_fails(start):
    with pytest.raises(SimulationError):
        loop.chop_source(start, RATE)


def test_reference_early_start_begins_high_on_its_ramp_before_zero():
    # a first edge 50 ps before zero comes back a period later, started high
    line = loop.source(-50 * PS, RATE)
    arguments = re.search(r"pulse\(([^)]*)\)", line).group(1).split()
    assert float(arguments[0]) == loop.SOURCE_VPP
    assert float(arguments[2]) == pytest.approx(RATE.tref - 50 * PS - RATE.tref / 2, abs=1e-15)
