# ------------------------------------------------------------------------------
# test_chop.py  chopped comparator measurements on known signals
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import chop

VDD  = 1.8
GAIN = 600.0
NS   = 1e-9


def comparator(first, second, offset):
    """Raw output of a linear comparator that trips where first - second equals offset."""
    return np.clip(VDD / 2 + GAIN * (first - second - offset), 0, VDD)


def thresholds(offset, crossed_shift=0.0):
    """Walk both phases; crossed_shift moves the input that vctrl drives while chop is high."""
    down = np.linspace(50e-3, -50e-3, 201)
    up = down[::-1]
    low = comparator(down, 0.0, offset)
    high = comparator(0.0, up + crossed_shift, offset)
    return chop.walk_trip(down, low, VDD / 2), chop.walk_trip(up, high, VDD / 2)


# ------------------------------------------------------------------------------
# thresholds
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [3e-3, -3e-3, 0.37e-3])
def test_walk_trip_finds_each_phase_at_its_offset(offset):
    low, high = thresholds(offset)
    assert low == pytest.approx(offset, abs=1e-9)
    assert high == pytest.approx(-offset, abs=1e-9)


def test_chopped_offset_cancels_the_comparator_offset():
    low, high = thresholds(20e-3)
    assert chop.chopped_offset(low, high) == pytest.approx(0.0, abs=1e-9)


def test_chopped_offset_is_half_a_path_difference():
    low, high = thresholds(20e-3, crossed_shift=0.8e-3)
    assert chop.chopped_offset(low, high) == pytest.approx(-0.4e-3, abs=1e-9)
    low, high = thresholds(20e-3, crossed_shift=-0.8e-3)
    assert chop.chopped_offset(low, high) == pytest.approx(0.4e-3, abs=1e-9)


def test_walk_trip_reads_the_sweep_not_the_index():
    sweep = np.linspace(10e-3, -10e-3, 41)
    output = comparator(sweep, 0.0, 2e-3)
    assert chop.walk_trip(sweep, output, VDD / 2) == pytest.approx(2e-3, abs=1e-9)
    assert chop.walk_trip(sweep, output, 0.5) == pytest.approx(2e-3 - 0.4 / GAIN, abs=1e-9)


def test_walk_trip_rejects_a_sweep_that_stops_short():
    sweep = np.linspace(50e-3, 10e-3, 81)
    with pytest.raises(ValueError, match="fall through"):
        chop.walk_trip(sweep, comparator(sweep, 0.0, 0.0), VDD / 2)


def test_walk_trip_rejects_the_wrong_direction():
    sweep = np.linspace(-50e-3, 50e-3, 201)
    with pytest.raises(ValueError, match="1 rises"):
        chop.walk_trip(sweep, comparator(sweep, 0.0, 0.0), VDD / 2)


def test_walk_trip_rejects_chatter():
    sweep = np.linspace(10e-3, -10e-3, 5)
    output = np.array([1.8, 0.0, 1.8, 0.0, 0.0])
    with pytest.raises(ValueError, match="2 falls"):
        chop.walk_trip(sweep, output, VDD / 2)


@pytest.mark.parametrize("sweep, output, message", [
    ([1e-3, 0.0, 1e-3], [1.8, 0.0, 0.0], "one direction"),
    ([1e-3, 0.0, -1e-3], [1.8, 0.0], "holds 3 values"),
    ([1e-3, 0.0, -1e-3], [1.8, float("nan"), 0.0], "not finite"),
    ([], [], "at least 2"),
])
def test_walk_trip_rejects_bad_input(sweep, output, message):
    with pytest.raises(ValueError, match=message):
        chop.walk_trip(sweep, output, VDD / 2)


def test_chopped_offset_rejects_a_missing_threshold():
    with pytest.raises(ValueError, match="finite"):
        chop.chopped_offset(1e-3, float("nan"))


@pytest.mark.parametrize("values, worst", [
    ([-3e-3, 2e-3], -3e-3),
    ([2e-3, -3e-3], -3e-3),
    ([3e-3, -2e-3], 3e-3),
    ([-2e-3, 3e-3], 3e-3),
])
def test_worst_magnitude_in_both_orders(values, worst):
    assert chop.worst_magnitude(values) == worst


def test_worst_magnitude_rejects_nothing():
    with pytest.raises(ValueError):
        chop.worst_magnitude([])


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------
TAU   = 2 * NS
DELAY = 3 * NS
EDGES = np.array([100, 200]) * NS
BAND  = 0.1 * VDD


def toggled(stop=300 * NS, finals=(0.0, VDD)):
    """Output that waits DELAY after each edge and then settles exponentially."""
    time = np.linspace(0, stop, 30001)
    output = np.full(time.size, VDD - finals[0])
    start = output[0]
    for edge, final in zip(EDGES, finals):
        after = time >= edge + DELAY
        output[after] = final + (start - final) * np.exp(-(time[after] - edge - DELAY) / TAU)
        start = final
    return time, output


def test_settle_times_of_a_known_exponential():
    time, output = toggled()
    expected = DELAY + TAU * math.log(VDD / BAND)
    assert chop.settle_times(time, output, EDGES, [0.0, VDD], BAND) == pytest.approx(
        [expected, expected], rel=2e-3)


def test_settle_times_per_edge():
    time, output = toggled()
    output[(time > 250 * NS) & (time < 251 * NS)] = VDD / 2
    times = chop.settle_times(time, output, EDGES, [0.0, VDD], BAND)
    assert times[0] == pytest.approx(DELAY + TAU * math.log(VDD / BAND), rel=2e-3)
    assert times[1] == pytest.approx(51 * NS, rel=2e-3)


def test_settle_times_reject_swapped_edges():
    time, output = toggled()
    with pytest.raises(ValueError, match="not within"):
        chop.settle_times(time, output, EDGES, [VDD, 0.0], BAND)


def test_settle_times_reject_a_truncated_record():
    time, output = toggled(stop=202 * NS)
    with pytest.raises(ValueError, match="not within"):
        chop.settle_times(time, output, EDGES, [0.0, VDD], BAND)


def test_settle_times_reject_an_edge_after_the_record():
    time, output = toggled(stop=150 * NS)
    with pytest.raises(ValueError, match="outside the record"):
        chop.settle_times(time, output, EDGES, [0.0, VDD], BAND)


def test_settle_times_reject_a_missing_level():
    time, output = toggled()
    with pytest.raises(ValueError, match="2 edges and 1"):
        chop.settle_times(time, output, EDGES, [0.0], BAND)


# ------------------------------------------------------------------------------
# kicks
# ------------------------------------------------------------------------------
RESISTANCE = 25e3
KICK_TAU   = 1 * NS


def kicked(heights, stop=300 * NS):
    time = np.linspace(0, stop, 60001)
    source = np.full(time.size, 0.9)
    node = source.copy()
    for edge, height in zip(EDGES, heights):
        after = time >= edge
        node[after] += height * np.exp(-(time[after] - edge) / KICK_TAU)
    return time, node, source


@pytest.mark.parametrize("heights", [(5e-3, -8e-3), (-8e-3, 5e-3)])
def test_kicks_keep_sign_and_worst_in_both_orders(heights):
    time, node, source = kicked(heights)
    peaks = chop.kicks(time, node, source, EDGES, 50 * NS)
    assert peaks == pytest.approx(heights, rel=1e-6)
    assert chop.worst_magnitude(peaks) == pytest.approx(-8e-3, rel=1e-6)


def test_kick_charges_of_a_known_exponential():
    time, node, source = kicked((10e-3, -10e-3))
    charges = chop.kick_charges(time, node, source, RESISTANCE, EDGES, 50 * NS)
    expected = 10e-3 * KICK_TAU / RESISTANCE
    assert charges == pytest.approx([expected, -expected], rel=1e-3)


def test_kicks_reject_a_truncated_record():
    time, node, source = kicked((5e-3, 5e-3), stop=220 * NS)
    with pytest.raises(ValueError, match="runs past the record"):
        chop.kicks(time, node, source, EDGES, 50 * NS)
    with pytest.raises(ValueError, match="runs past the record"):
        chop.kick_charges(time, node, source, RESISTANCE, EDGES, 50 * NS)


def test_kicks_reject_a_short_source():
    time, node, source = kicked((5e-3, 5e-3))
    with pytest.raises(ValueError, match="holds"):
        chop.kicks(time, node, source[:-10], EDGES, 50 * NS)
