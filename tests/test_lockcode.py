# ------------------------------------------------------------------------------
# test_lockcode.py  timing of the lock-point code capture
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import lockcode

# A made-up flop with a 3 by 3 setup table whose rise and fall parts differ
# at every point, and a hold table.
LIBERTY = """
library ("made_up") {
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("D") {
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.10, 0.30, 0.60", \\
                        "0.20, 0.40, 0.70", \\
                        "0.30, 0.50, 0.80");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.05, 0.35, 0.55", \\
                        "0.25, 0.30, 0.75", \\
                        "0.20, 0.45, 0.90");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.05, -0.10, -0.20", \\
                        "0.02, -0.05, -0.10", \\
                        "0.10, 0.00, -0.05");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.04, -0.12, -0.25", \\
                        "0.01, -0.06, -0.12", \\
                        "0.12, 0.01, -0.07");
                }
                timing_type : "hold_rising";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_2") {
    }
}
"""


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
def test_constraint_takes_the_worse_sense_at_each_point():
    first, second, setup = lockcode.constraint(LIBERTY, "setup_rising")
    assert np.allclose(first, [0.01, 0.5, 1.5]) and np.allclose(second, [0.01, 0.5, 1.5])
    assert np.allclose(setup, [[0.10, 0.35, 0.60], [0.25, 0.40, 0.75], [0.30, 0.50, 0.90]])
    _, _, hold = lockcode.constraint(LIBERTY, "hold_rising")
    assert hold[0, 0] == pytest.approx(-0.04)
    assert hold[2, 0] == pytest.approx(0.12)


def test_lookup_is_bilinear_with_clock_first():
    table = lockcode.constraint(LIBERTY, "setup_rising")
    assert lockcode.lookup(table, 0.01, 0.01) == pytest.approx(0.10)
    # clock transition along index_1, data along index_2: not transposed
    assert lockcode.lookup(table, 1.5, 0.01) == pytest.approx(0.30)
    assert lockcode.lookup(table, 0.01, 1.5) == pytest.approx(0.60)
    middle = lockcode.lookup(table, 0.255, 0.255)
    assert middle == pytest.approx(0.25 * (0.10 + 0.25 + 0.35 + 0.40), rel=1e-6)
    # clamped outside the table
    assert lockcode.lookup(table, 5.0, 5.0) == pytest.approx(0.90)


def test_missing_cell_or_constraint_fails():
    with pytest.raises(ValueError):
        lockcode.constraint(LIBERTY, "setup_rising", cell="sky130_fd_sc_hd__dfxtp_4")
    with pytest.raises(ValueError):
        lockcode.constraint(LIBERTY, "recovery_rising")
    truncated = LIBERTY[:LIBERTY.index('values("-0.04')]
    with pytest.raises((ValueError, AttributeError)):
        lockcode.constraint(truncated, "hold_rising")


def test_limits_of_an_unknown_corner_or_missing_view_fail(tmp_path):
    with pytest.raises(ValueError):
        lockcode.limits("nokit", 50e-12, 50e-12)
    with pytest.raises(ValueError):
        lockcode.limits("tt", 50e-12, 50e-12, folder=tmp_path / "nokit")


def test_limits_from_a_view_in_seconds(tmp_path):
    (tmp_path / lockcode.LIBERTY["tt"]).write_text(LIBERTY)
    setup, hold = lockcode.limits("tt", 10e-12, 10e-12, folder=tmp_path)
    assert setup == pytest.approx(0.10e-9) and hold == pytest.approx(-0.04e-9)


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------
def test_margin_of_a_known_placement():
    # taps toggle every 625 ps from 0; captures 200 ps after a tap edge
    clock = np.arange(5) * 10e-9 + 0.2e-9
    taps = {"pol3": np.arange(0, 60e-9, 0.625e-9), "div8": np.arange(5) * 10e-9 + 0.1e-9}
    value, name, side = lockcode.margin(clock, taps, 50e-12, 20e-12, 0.0, 35e-9)
    # pol3: 200 - 50 = 150 ps of setup, 425 - 20 = 405 ps of hold
    # div8: 100 - 50 = 50 ps of setup
    assert value == pytest.approx(50e-12)
    assert (name, side) == ("div8", "setup")


def test_margin_picks_the_worse_in_either_order():
    clock = np.array([10e-9, 20e-9])
    early = {"a": np.array([9.7e-9, 10.5e-9, 19.8e-9, 20.5e-9]),
             "b": np.array([9.9e-9, 10.3e-9, 19.9e-9, 20.4e-9])}
    late = dict(reversed(list(early.items())))
    for taps in (early, late):
        value, name, side = lockcode.margin(clock, taps, 0.0, 0.0, 0.0, 30e-9)
        assert value == pytest.approx(0.1e-9) and name == "b" and side == "setup"


def test_margin_of_a_hold_miss_is_negative():
    clock = np.array([10e-9])
    value, name, side = lockcode.margin(clock, {"a": np.array([9e-9, 10.05e-9])}, 0.0,
                                        0.1e-9, 0.0, 20e-9)
    assert value == pytest.approx(-0.05e-9) and side == "hold"


def test_margin_without_edges_fails():
    with pytest.raises(ValueError):
        lockcode.margin(np.array([10e-9]), {"a": np.array([9e-9, 11e-9])}, 0.0, 0.0,
                        20e-9, 30e-9)
    with pytest.raises(ValueError):
        lockcode.margin(np.array([10e-9]), {"a": np.array([11e-9, 12e-9])}, 0.0, 0.0,
                        0.0, 20e-9)
    with pytest.raises(ValueError):
        lockcode.margin(np.array([10e-9]), {}, 0.0, 0.0, 0.0, 20e-9)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def ramp_clock(period, rise, stop, vdd=1.8):
    t = np.arange(0, stop, 1e-12)
    phase = t % period
    v = np.clip(phase / rise, 0, 1) * vdd
    v[phase > period / 2] = np.clip(1 - (phase[phase > period / 2] - period / 2) / rise, 0, 1) * vdd
    return t, v


def test_transitions_of_a_known_ramp():
    t, v = ramp_clock(2e-9, 100e-12, 10e-9)
    rises = lockcode.transitions(t, v, 1.8, "rise", 0.5e-9, 9e-9)
    falls = lockcode.transitions(t, v, 1.8, "fall", 0.5e-9, 9e-9)
    assert np.allclose(rises, 60e-12, atol=2e-12)
    assert np.allclose(falls, 60e-12, atol=2e-12)
    with pytest.raises(ValueError):
        lockcode.transitions(t, np.zeros_like(t), 1.8, "rise", 0.0, 9e-9)


def test_captured_counts_wrong_outputs():
    t = np.arange(0, 40e-9, 10e-12)
    data = (t // 10e-9) % 2 * 1.8
    clock = np.array([5e-9, 15e-9, 25e-9])
    right = np.interp(t - 0.3e-9, t, data)
    assert lockcode.captured(clock, {"a": data}, {"a": right}, t, 1.8, 0.0, 40e-9) == 0
    inverted = 1.8 - right
    assert lockcode.captured(clock, {"a": data}, {"a": inverted}, t, 1.8, 0.0, 40e-9) == 3
