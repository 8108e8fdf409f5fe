"""The loop bench's judgement of the lock point from the detector's readings."""
import numpy as np
import pytest

from bench import loop
from test_loopcheck import CHOPS, SWEEP, rows_of

PLACED = {"shares": [100.0, 0.0], "from": 120, "code": 118, "per_code": 2.1e-12}


def readings(rising):
    return {"rows": [{"rising": value} for value in rising]}


def test_in_polarity_reads_the_last_readings_only():
    assert loop.in_polarity(readings([1] * 8)) == 1
    # a falling reading before the last SETTLED_READINGS is the pull-in's
    assert loop.in_polarity(readings([0] + [1] * loop.SETTLED_READINGS)) == 1
    assert loop.in_polarity(readings([1] * 7 + [0])) == 0
    assert loop.in_polarity(readings([0] * 8)) == 0


def test_in_polarity_of_too_few_readings_fails():
    for count in (0, loop.SETTLED_READINGS - 1):
        with pytest.raises(loop.SimulationError):
            loop.in_polarity(readings([1] * count))


def sweep_rows():
    rows = rows_of(SWEEP, CHOPS)
    window = rows_of(np.full(8, 0.0), [0, 1] * 4)
    return rows, window


def test_lock_point_judged_over_the_held_readings():
    rows, window = sweep_rows()
    slid = [row | {"rising": 0} for row in rows[:3]]
    found = loop.detector_figures(slid + rows, window, PLACED, lock_rows=rows)
    assert found["lock_polarity_ok"] == 1
    found = loop.detector_figures(rows, window, PLACED, lock_rows=rows[:4] + slid[:1] + rows[4:])
    assert found["lock_polarity_ok"] == 0


def test_lock_point_without_held_readings_uses_all_and_empty_fails():
    rows, window = sweep_rows()
    slid = [row | {"rising": 0} for row in rows[:3]]
    assert loop.detector_figures(slid + rows, window, PLACED)["lock_polarity_ok"] == 0
    assert loop.detector_figures(rows, window, PLACED)["lock_polarity_ok"] == 1
    assert loop.detector_figures(rows, window, PLACED, lock_rows=[])["lock_polarity_ok"] == 0
