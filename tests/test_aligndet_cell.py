# ------------------------------------------------------------------------------
# test_aligndet_cell.py  transfer and turn of the detector on ideal clocks
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import aligndet

PS = 1e-12
MV = 1e-3
ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("aligndet_cell", ROOT / "bench" / "aligndet_cell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row(chop, mode, shift, gain, null, threshold=0.0):
    """A reading of a cell whose held voltage is gain (shift - null) and whose
    comparator turns at threshold."""
    held = gain * (shift - null)
    return {"chop": chop, "mode": mode, "shift": shift, "held": held,
            "late": int(held > threshold), "settle": 0.0}


# ------------------------------------------------------------------------------
# transfer
# ------------------------------------------------------------------------------
def test_line_null_reads_gain_and_null():
    shifts = np.array([-4, -1, 2, 4]) * PS
    helds = 1.05e9 * (shifts - 0.7 * PS)
    gain, null = aligndet.line_null(shifts, helds)
    assert gain == pytest.approx(1.05e9, rel=1e-6)
    assert null == pytest.approx(0.7 * PS, abs=1e-3 * PS)


def test_line_null_refuses_a_falling_transfer():
    with pytest.raises(ValueError, match="rise"):
        aligndet.line_null([-4 * PS, 4 * PS], [4 * MV, -4 * MV])


@pytest.mark.parametrize("shifts, helds", [([1 * PS], [1 * MV]), ([], []),
                                           ([1 * PS, 1 * PS], [1 * MV, 2 * MV]),
                                           ([1 * PS, 2 * PS], [1 * MV])])
def test_line_null_refuses_a_short_or_flat_input(shifts, helds):
    with pytest.raises(ValueError):
        aligndet.line_null(shifts, helds)


# ------------------------------------------------------------------------------
# turn of the search
# ------------------------------------------------------------------------------
def test_turn_of_a_search_lies_midway_between_the_closest_decisions():
    shifts = np.array([0, -8, -4, -6, -7]) * PS
    decisions = [1, 0, 1, 1, 0]
    found = aligndet.turn(shifts, decisions)
    assert found.value == pytest.approx(-6.5 * PS)
    assert not found.clipped


def test_turn_does_not_depend_on_the_order_of_the_readings():
    shifts = np.array([3, -2, 1, 8, 2]) * PS
    decisions = np.array([1, 0, 0, 1, 1])
    forward = aligndet.turn(shifts, decisions)
    backward = aligndet.turn(shifts[::-1], decisions[::-1])
    assert forward.value == backward.value == pytest.approx(1.5 * PS)


@pytest.mark.parametrize("decision, expected", [(1, -8 * PS), (0, 8 * PS)])
def test_turn_beyond_the_readings_is_clipped_on_its_own_side(decision, expected):
    found = aligndet.turn(np.array([0, -8, 8, 4]) * PS, [decision] * 4)
    assert found.clipped
    assert found.value == pytest.approx(expected)


def test_turn_refuses_decisions_that_do_not_order_with_shift():
    with pytest.raises(ValueError, match="below an early one"):
        aligndet.turn(np.array([-4, 4]) * PS, [1, 0])


@pytest.mark.parametrize("shifts, decisions", [([], []), ([1 * PS, 2 * PS], [1]),
                                               ([1 * PS], [2])])
def test_turn_refuses_a_short_or_bad_input(shifts, decisions):
    with pytest.raises(ValueError):
        aligndet.turn(shifts, decisions)


# ------------------------------------------------------------------------------
# the bench's figures
# ------------------------------------------------------------------------------
def test_figures_of_a_nominal_plan():
    module = bench()
    cells = {0: (1.0e9, 0.2 * PS), 1: (1.1e9, -0.4 * PS)}
    rows = [row(chop, "fixed", shift * PS, *cells[chop]) for chop in (0, 1) for shift in (-4, 4)]
    rows += [row(0, "search", shift * PS, 1.0e9, 0.2 * PS, 3 * MV) for shift in (0, 8, 4, 2, 3)]
    rows += [row(1, "search", shift * PS, 1.1e9, -0.4 * PS) for shift in (0, -8, -4, -2, -1)]
    found = module.figures(rows)
    assert found[0]["gain"] == pytest.approx(1.0e9, rel=1e-6)
    assert found[1]["gain"] == pytest.approx(1.1e9, rel=1e-6)
    assert found[0]["null"] == pytest.approx(0.2 * PS, abs=1e-3 * PS)
    assert found[1]["null"] == pytest.approx(-0.4 * PS, abs=1e-3 * PS)
    assert found[0]["turn"].value == pytest.approx(3.5 * PS)
    assert found[1]["turn"].value == pytest.approx(-0.5 * PS)
    assert found["wrong"] == 0


def test_figures_count_a_reversed_decision_and_take_a_lone_reading_through_the_other_gain():
    module = bench()
    rows = [row(0, "search", shift * PS, 2.0e9, 1.0 * PS) for shift in (0, 8, 4)]
    lone = row(1, "fixed", 0.0, 2.0e9, 1.5 * PS)
    lone["late"] = 1 - lone["late"]
    found = module.figures(rows + [lone])
    assert found[1]["null"] == pytest.approx(1.5 * PS, abs=1e-3 * PS)
    assert found[1]["turn"] is None
    assert found["wrong"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_figures_keep_the_slowest_decision_in_both_orders(order):
    module = bench()
    rows = [row(0, "fixed", shift * PS, 1.0e9, 0.0) for shift in (-4, 4)]
    rows += [row(1, "fixed", shift * PS, 1.0e9, 0.0) for shift in (-4, 4)]
    for index, settle in enumerate((450 * PS, 910 * PS, 0.0, 620 * PS)):
        rows[index]["settle"] = settle
    assert module.figures(rows[::order])["settle"] == pytest.approx(910 * PS)


def test_figures_refuse_a_missing_chop_state():
    module = bench()
    rows = [row(0, "fixed", shift * PS, 1.0e9, 0.0) for shift in (-4, 4)]
    with pytest.raises(ValueError, match="chop state 1"):
        module.figures(rows)


def test_a_run_that_stops_short_fails():
    module = bench()
    module.whole(np.linspace(0, 100e-9, 50), 100e-9, "run")
    with pytest.raises(module.SimulationError, match="stopped"):
        module.whole(np.linspace(0, 60e-9, 50), 100e-9, "run")


# ------------------------------------------------------------------------------
# clocks and plan
# ------------------------------------------------------------------------------
def clock(module, times, period, ramp, vdd=1.8):
    """The bench's B-source clock evaluated in Python."""
    expression = module.wave("x").replace("floor", "np.floor").replace("max(", "np.maximum(") \
        .replace("min(", "np.minimum(")
    expression = expression.replace(">= 0.75 * tp", ">= 0.75 * tp").replace("vdd", str(vdd))
    return eval(expression, {"np": np, "x": times, "tp": period, "tr": ramp})


def test_clock_rises_at_whole_periods_and_falls_half_a_period_later():
    module = bench()
    period, ramp = 1250 * PS, 50 * PS
    times = np.array([-0.3, 0.0, 0.1, 0.5, 0.6, 1.0, 2.25]) * period
    levels = clock(module, times, period, ramp)
    assert list(levels) == pytest.approx([0, 0.9, 1.8, 0.9, 0, 0.9, 1.8])


def test_sample_plan_searches_chop_low_and_reads_chop_high_once():
    module = bench()
    assert [reading[0] for reading in module.SAMPLE] == [0] * len(module.STEPS) + [1]
    assert module.STEPS == tuple(sorted(module.STEPS, reverse=True))
    assert sum(module.STEPS[1:]) + module.STEPS[-1] == pytest.approx(module.STEPS[0])
