# ------------------------------------------------------------------------------
# test_measure.py  measurements on signals with known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import measure

F_REF = 100e6
T_REF = 1 / F_REF
N = 8
T_OUT = T_REF / N
PS = 1e-12


def reference(cycles, period=T_REF, start=0.0):
    return start + period * np.arange(cycles + 1)


def clock(ref, offset=None):
    """N edges per reference cycle on that cycle's own grid, plus offset[k, i]."""
    period = np.diff(ref)[:, None]
    edges = ref[:-1, None] + period * np.arange(N)[None, :] / N
    if offset is not None:
        edges = edges + np.broadcast_to(offset, edges.shape)
    return edges.ravel()


def sawtooth(pp):
    """Edge i of every cycle late by i pp / (N - 1): one ramp of pp a cycle."""
    return np.arange(N) * pp / (N - 1)


def sine_tie(ref, amplitude, harmonic=1):
    """TIE of amplitude at harmonic * fref, on the grid positions."""
    cycles = ref.size - 1
    position = np.arange(cycles * N).reshape(cycles, N) / N
    return amplitude * np.cos(2 * np.pi * harmonic * position + 0.7)


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------
def trapezoid_clock(periods, seed=1):
    """0 to 1.8 V clock, 10 ns period, rising 1.0 to 1.2 ns, falling 4.0 to 4.1 ns."""
    corners = []
    for k in range(periods):
        base = k * 10e-9
        corners += [(base + 1.0e-9, 0.0), (base + 1.2e-9, 1.8),
                    (base + 4.0e-9, 1.8), (base + 4.1e-9, 0.0)]
    knots_t = np.array([0.0] + [c[0] for c in corners] + [periods * 10e-9])
    knots_v = np.array([0.0] + [c[1] for c in corners] + [0.0])

    # Random extra points make the grid non-uniform, and the waveform stays exact
    extra = np.random.default_rng(seed).uniform(0, periods * 10e-9, 400)
    t = np.unique(np.concatenate((knots_t, extra)))
    return t, np.interp(t, knots_t, knots_v)


@pytest.mark.parametrize("level, rise, fall", [
    (0.9, 1.10e-9, 4.050e-9),
    (0.45, 1.05e-9, 4.075e-9),
])
def test_crossings_rise_and_fall(level, rise, fall):
    t, v = trapezoid_clock(3)
    starts = 10e-9 * np.arange(3)
    np.testing.assert_allclose(measure.crossings(t, v, level, "rise"), starts + rise, rtol=0, atol=1e-18)
    np.testing.assert_allclose(measure.crossings(t, v, level, "fall"), starts + fall, rtol=0, atol=1e-18)


def test_crossing_on_a_sample():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 0.9, 1.8])
    assert list(measure.crossings(t, v, 0.9, "rise")) == [1.0]
    assert measure.crossings(t, v, 0.9, "fall").size == 0


@pytest.mark.parametrize("t, v, edge, message", [
    ([], [], "rise", "0 values"),
    ([0.0], [1.0], "rise", "1 values"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise", "not strictly increasing"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise", "not strictly increasing"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], "rise", "not finite"),
    ([0.0, math.inf, 2.0], [0.0, 1.0, 0.0], "rise", "not finite"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise", "2 values and t 3"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up", "'rise' or 'fall'"),
])
def test_crossings_rejects(t, v, edge, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5, edge)


# ------------------------------------------------------------------------------
# cycle counts
# ------------------------------------------------------------------------------
def test_cycle_counts_exact():
    ref = reference(20)
    assert list(measure.cycle_counts(ref, clock(ref, 30 * PS))) == [N] * 20


def test_cycle_counts_extra_edge():
    ref = reference(20)
    edges = np.sort(np.append(clock(ref, 30 * PS), ref[3] + 0.5 * T_OUT))
    counts = measure.cycle_counts(ref, edges)
    assert counts[3] == N + 1
    assert np.count_nonzero(counts != N) == 1


def test_cycle_counts_edge_on_reference_belongs_to_later_cycle():
    ref = reference(3)
    assert list(measure.cycle_counts(ref, clock(ref))) == [N, N, N]
    assert list(measure.cycle_counts(ref, [ref[1]])) == [0, 1, 0]


@pytest.mark.parametrize("ref, clk, message", [
    ([0.0], [0.5], "at least 2"),
    ([0.0, 1.0], [], "at least 1"),
    ([0.0, 1.0], [0.5, 0.2], "clk_edges is not strictly increasing"),
    ([1.0, 0.0], [0.5], "ref_edges is not strictly increasing"),
    ([0.0, math.nan], [0.5], "not finite"),
])
def test_cycle_counts_rejects(ref, clk, message):
    with pytest.raises(ValueError, match=message):
        measure.cycle_counts(ref, clk)


# ------------------------------------------------------------------------------
# time-interval error
# ------------------------------------------------------------------------------
def test_tie_on_each_cycles_own_length():
    periods = np.where(np.arange(30) % 2, 10.0e-9, 10.5e-9)
    ref = np.concatenate(([0.0], np.cumsum(periods)))
    errors = np.random.default_rng(2).uniform(-5, 5, (30, N)) * PS
    edges = clock(ref, 40 * PS + errors)

    times, measured = measure.tie(ref, edges, N)
    np.testing.assert_allclose(times, edges, rtol=0, atol=0)
    np.testing.assert_allclose(measured, 40 * PS + errors.ravel(), rtol=0, atol=1e-18)


def test_tie_of_early_edges_is_negative():
    ref = reference(10)
    edges = clock(ref, -0.3 * T_OUT)
    times, measured = measure.tie(ref, edges, N)
    assert times[0] == pytest.approx(ref[0] + 0.7 * T_OUT, abs=1e-18)
    np.testing.assert_allclose(measured, -0.3 * T_OUT, rtol=0, atol=1e-18)


def test_tie_missing_edge_steps_by_one_period():
    ref = reference(10)
    edges = np.delete(clock(ref), 20)
    _, measured = measure.tie(ref, edges, N)
    np.testing.assert_allclose(measured[:20], 0.0, atol=1e-18)
    np.testing.assert_allclose(measured[20:], T_OUT, rtol=1e-9)


def test_tie_rejects_clock_outside_reference():
    with pytest.raises(ValueError, match="no clock edge lies between"):
        measure.tie(reference(4), reference(4)[-1] + T_OUT * np.arange(1, 5), N)


@pytest.mark.parametrize("n", [0, 2.5, -8, True])
def test_tie_rejects_ratio(n):
    with pytest.raises(ValueError, match="whole number"):
        measure.tie(reference(4), clock(reference(4)), n)


# ------------------------------------------------------------------------------
# deterministic jitter
# ------------------------------------------------------------------------------
def test_dj_of_sawtooth():
    ref = reference(40)
    worst = measure.dj_pp(ref, [clock(ref, 100 * PS + sawtooth(20 * PS))], N)
    assert worst.value == pytest.approx(20 * PS, rel=1e-9, abs=0)
    assert worst.stream == 0


def test_dj_ignores_reference_period_changes():
    periods = T_REF * (1 + 0.02 * np.sin(np.arange(40)))
    ref = np.concatenate(([0.0], np.cumsum(periods)))
    assert measure.dj_pp(ref, clock(ref, 200 * PS), N).value < 1e-18


def quadrature_streams(ref):
    return {
        "clk0_rise":  clock(ref, 20 * PS + sawtooth(20 * PS)),
        "clk0_fall":  clock(ref, 0.5 * T_OUT + sawtooth(12 * PS)),
        "clk90_rise": clock(ref, 0.25 * T_OUT + sawtooth(5 * PS)),
    }


@pytest.mark.parametrize("order", [1, -1])
def test_dj_worst_stream_in_both_orders(order):
    ref = reference(40)
    streams = dict(list(quadrature_streams(ref).items())[::order])
    worst = measure.dj_pp(ref, streams, N)
    assert worst.value == pytest.approx(20 * PS, rel=1e-9, abs=0)
    assert worst.stream == "clk0_rise"
    assert worst.values["clk0_fall"] == pytest.approx(12 * PS, rel=1e-9, abs=0)
    assert worst.values["clk90_rise"] == pytest.approx(5 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_dj_worst_of_list_in_both_orders(order):
    ref = reference(40)
    streams = [clock(ref, sawtooth(20 * PS)), clock(ref, sawtooth(8 * PS))][::order]
    worst = measure.dj_pp(ref, streams, N)
    assert worst.value == pytest.approx(20 * PS, rel=1e-9, abs=0)
    assert worst.stream == (0 if order == 1 else 1)


def test_dj_rejects_no_stream():
    with pytest.raises(ValueError, match="no edge stream"):
        measure.dj_pp(reference(4), {}, N)


# ------------------------------------------------------------------------------
# reference spur
# ------------------------------------------------------------------------------
def test_spur_of_sine_tie():
    # Hand calculation: A = 10 ps at f0 = 800 MHz
    #   phi  = 2 pi 800e6 10e-12 = 0.0502655 rad
    #   spur = 20 log10(0.0502655 / 2) = 20 log10(0.0251327) = -31.995 dBc
    ref = reference(50)
    worst = measure.spur_dbc(ref, clock(ref, 300 * PS + sine_tie(ref, 10 * PS)), N)
    assert worst.value == pytest.approx(-31.995, abs=0.005)


def test_spur_of_sawtooth():
    # Hand calculation for the ramp e_i = i D / 7, D = 20 ps, i = 0 to 7 in every cycle:
    #   with w = exp(-j 2 pi / 8), sum of i w^i over a cycle = 8 / (w - 1), |w - 1| = 2 sin(pi/8)
    #   A    = (2/8) (D/7) 8 / (2 sin(pi/8)) = D / (7 sin(pi/8)) = 20 / 2.678784 = 7.46607 ps
    #   phi  = 2 pi 800e6 7.46607e-12 = 0.0375294 rad
    #   spur = 20 log10(0.0187647) = -34.533 dBc
    # The continuous estimate 20 log10(f0 D) = -35.92 dBc would be 1.4 dB low.
    ref = reference(50)
    streams = {"clk0_rise": clock(ref, sawtooth(20 * PS))}
    worst = measure.spur_dbc(ref, streams, N)
    assert worst.value == pytest.approx(-34.533, abs=0.005)
    assert worst.stream == "clk0_rise"


def test_spur_at_lowest_reference():
    # Hand calculation: A = 10 ps at f0 = 8 x 62.5 MHz = 500 MHz
    #   phi  = 2 pi 500e6 10e-12 = 0.0314159 rad
    #   spur = 20 log10(0.0157080) = -36.078 dBc
    ref = reference(30, period=16e-9)
    worst = measure.spur_dbc(ref, clock(ref, sine_tie(ref, 10 * PS)), N)
    assert worst.value == pytest.approx(-36.078, abs=0.005)


def test_spur_over_whole_cycles_only():
    ref = reference(21)
    edges = clock(ref, sine_tie(ref, 10 * PS))[:-4]
    assert measure.spur_dbc(ref, edges, N).value == pytest.approx(-31.995, abs=0.005)


def test_spur_ignores_second_harmonic():
    ref = reference(50)
    worst = measure.spur_dbc(ref, clock(ref, sine_tie(ref, 10 * PS, harmonic=2)), N)
    assert worst.value < -150


def test_spur_of_exact_clock_is_a_number():
    ref = reference(10)
    value = measure.spur_dbc(ref, clock(ref), N).value
    assert measure.SPUR_FLOOR_DBC <= value < -200


@pytest.mark.parametrize("order", [1, -1])
def test_spur_worst_in_both_orders(order):
    # 5 ps is half of 10 ps, so 6.02 dB below -31.995 dBc
    ref = reference(50)
    streams = [clock(ref, sine_tie(ref, 10 * PS)),
               clock(ref, 0.25 * T_OUT + sine_tie(ref, 5 * PS))][::order]
    worst = measure.spur_dbc(ref, streams, N)
    assert worst.value == pytest.approx(-31.995, abs=0.005)
    assert worst.stream == (0 if order == 1 else 1)
    assert worst.values[1 - worst.stream] == pytest.approx(-38.016, abs=0.005)


def test_spur_rejects_short_stream():
    ref = reference(4)
    with pytest.raises(ValueError, match="less than one reference cycle"):
        measure.spur_dbc(ref, clock(ref)[:N - 1], N)


# ------------------------------------------------------------------------------
# power
# ------------------------------------------------------------------------------
def supply_current():
    """-2 mA until 5 ns, then -1 mA, sampled densely before and sparsely after."""
    before = np.linspace(0, 4.999e-9, 1000)
    after = np.linspace(5.001e-9, 10e-9, 7)
    t = np.concatenate((before, after))
    return t, np.where(t < 5e-9, -2e-3, -1e-3)


def test_power_on_non_uniform_grid():
    # 1.8 V (2 mA for 4 ns + 1 mA for 4 ns) / 8 ns = 2.7 mW
    t, current = supply_current()
    assert measure.power_mw(t, current, 1.8, 1e-9, 9e-9) == pytest.approx(2.7, rel=1e-9)


def test_power_of_absorbing_source_is_negative():
    t, current = supply_current()
    assert measure.power_mw(t, -current, 1.8, 1e-9, 9e-9) == pytest.approx(-2.7, rel=1e-9)


def test_power_with_supply_waveform():
    # 1 mA from a supply ramping 1.7 to 1.9 V over 10 ns: 1.75 V mean over the first 5 ns
    t, _ = supply_current()
    vdd = 1.7 + 0.2 * t / 10e-9
    assert measure.power_mw(t, np.full_like(t, -1e-3), vdd, 0.0, 5e-9) == pytest.approx(1.75, rel=1e-9)


@pytest.mark.parametrize("t0, t1, message", [
    (5e-9, 5e-9, "empty"),
    (6e-9, 2e-9, "empty"),
    (-1e-9, 5e-9, "outside"),
    (1e-9, 11e-9, "outside"),
    (1e-9, math.nan, "not finite"),
])
def test_power_rejects_window(t0, t1, message):
    t, current = supply_current()
    with pytest.raises(ValueError, match=message):
        measure.power_mw(t, current, 1.8, t0, t1)


def test_power_rejects_bad_current():
    t, current = supply_current()
    with pytest.raises(ValueError, match="i_supply holds 5 values"):
        measure.power_mw(t, current[:5], 1.8, 1e-9, 9e-9)
    current[3] = math.nan
    with pytest.raises(ValueError, match="i_supply holds a value that is not finite"):
        measure.power_mw(t, current, 1.8, 1e-9, 9e-9)


# ------------------------------------------------------------------------------
# lock
# ------------------------------------------------------------------------------
CYCLES = 200
WINDOW = (120 * T_REF, 200 * T_REF)


def loop_run(phase=None, vctrl=None, extra=()):
    """Reference, clock rising edges and vctrl of a run of 200 reference cycles.

    phase is the per-cycle phase error in seconds, vctrl a function of time.
    The clock carries a 10 ps sawtooth, and vctrl a 20 mV ripple at 2 fref.
    """
    ref = reference(CYCLES)
    phase = np.full(CYCLES, 50 * PS) if phase is None else phase
    edges = clock(ref, phase[:, None] + sawtooth(10 * PS))
    edges = np.sort(np.concatenate((edges, ref[list(extra)] + 0.5 * T_OUT)))

    rng = np.random.default_rng(3)
    t = np.unique(np.concatenate((np.linspace(0, ref[-1], 20001), rng.uniform(0, ref[-1], 3000))))
    level = vctrl(t) if vctrl else np.full_like(t, 0.9)
    return ref, edges, t, level + 0.02 * np.sin(2 * np.pi * 2 * F_REF * t)


def report(run, **options):
    ref, edges, t, vctrl = run
    return measure.lock_report(ref, edges, N, t, vctrl, *WINDOW, **options)


def test_lock_when_settled():
    result = report(loop_run())
    assert result["locked"] == 1
    assert all(result[flag] == 1 for flag in ("no_slip", "phase_settled", "vctrl_settled", "held"))
    assert result["cycles"] == 80
    assert result["slips"] == 0
    assert result["count_min"] == result["count_max"] == N
    assert result["phase_mean_s"] == pytest.approx(55 * PS, abs=1e-18)
    assert result["phase_settle_s"] < 1e-18
    assert result["vctrl_mean_v"] == pytest.approx(0.9, abs=2e-5)
    assert result["vctrl_settle_v"] < 2e-5
    assert all(isinstance(value, (int, float)) for value in result.values())


@pytest.mark.parametrize("cycle, no_slip, held", [(150, 0, 0), (115, 0, 1)])
def test_lock_extra_edge_is_a_slip(cycle, no_slip, held):
    result = report(loop_run(extra=[cycle]))
    assert result["locked"] == 0
    assert (result["no_slip"], result["held"]) == (no_slip, held)
    assert result["slips"] == 1
    assert result["count_max"] == N + 1


def test_lock_clock_edge_on_reference_edge_is_no_slip():
    # Edge 0 of every cycle alternates 2 ps either side of the reference edge
    ref = reference(CYCLES)
    wobble = np.where(np.arange(CYCLES) % 2, 2 * PS, -2 * PS)
    edges = clock(ref, np.broadcast_to(wobble[:, None], (CYCLES, N)))
    _, _, t, vctrl = loop_run()
    assert set(measure.cycle_counts(ref, edges)[1:-1]) == {N - 1, N + 1}

    result = measure.lock_report(ref, edges, N, t, vctrl, *WINDOW, hold_tol=5 * PS)
    assert result["slips"] == 0
    assert result["locked"] == 1


@pytest.mark.parametrize("cycle, held", [(150, 0), (115, 1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_lock_half_period_slip_is_a_slip(cycle, held, sign):
    # The ring moves to the next lock point, half an output period away. The
    # edges then sit near the cycle bounds, so the counts alone may not see it.
    phase = np.full(CYCLES, 50 * PS)
    phase[cycle:] += sign * T_OUT / 2
    result = report(loop_run(phase=phase))
    assert result["half_slips"] == 1
    assert result["slips"] >= 1
    assert (result["no_slip"], result["held"]) == (0, held)
    assert result["locked"] == 0


def test_lock_slow_walk_to_next_lock_point_is_a_slip():
    # 4 ps a cycle over the stretch and window crosses a quarter period once
    phase = 50 * PS + 4 * PS * np.clip(np.arange(CYCLES) - 110, 0, None)
    result = report(loop_run(phase=phase), hold_tol=1.0, phase_tol=1.0)
    assert result["half_slips"] == 1
    assert result["no_slip"] == 0
    assert result["locked"] == 0


def test_lock_ignores_slip_before_stretch():
    assert report(loop_run(extra=[50]))["locked"] == 1


def test_lock_early_window_reads_unlocked():
    decay = 200 * PS * np.exp(-np.arange(CYCLES) / 15)
    early = loop_run(phase=decay)
    ref, edges, t, vctrl = early
    result = measure.lock_report(ref, edges, N, t, vctrl, 30 * T_REF, 110 * T_REF)
    assert result["locked"] == 0
    assert result["phase_settled"] == 0
    assert result["phase_settle_s"] > 10 * PS
    assert report(early)["locked"] == 1


def test_lock_phase_trend_reads_unsettled():
    # Stretch ramps from -10 to +10 ps with a zero mean, so only the trend shows
    phase = np.zeros(CYCLES)
    phase[110:120] = np.linspace(-10, 10, 10) * PS
    result = report(loop_run(phase=phase))
    assert result["phase_settle_s"] < 1e-18
    assert result["phase_trend_s"] == pytest.approx(20 * PS, rel=1e-6, abs=0)
    assert result["phase_settled"] == 0
    assert result["locked"] == 0


def test_lock_phase_excursion_in_window():
    # One cycle 20 ps off moves the 80-cycle mean by 0.25 ps
    phase = np.zeros(CYCLES)
    phase[170] = 20 * PS
    result = report(loop_run(phase=phase))
    assert result["phase_hold_s"] == pytest.approx(19.75 * PS, rel=1e-6, abs=0)
    assert result["held"] == 0
    assert result["locked"] == 0


def test_lock_vctrl_step_before_window():
    result = report(loop_run(vctrl=lambda t: np.where(t < 115 * T_REF, 0.9, 0.92)))
    assert result["vctrl_settle_v"] == pytest.approx(0.01, abs=1e-4)
    assert result["vctrl_settled"] == 0
    assert result["locked"] == 0


def test_lock_vctrl_drift_in_window():
    # 10 mV over the 80-cycle window, fitted on cycle means 79 cycles apart
    ramp = lambda t: 0.9 + 0.01 * np.clip((t - WINDOW[0]) / (WINDOW[1] - WINDOW[0]), 0, 1)
    result = report(loop_run(vctrl=ramp))
    assert result["vctrl_drift_v"] == pytest.approx(0.01 * 79 / 80, rel=1e-3)
    assert result["vctrl_settled"] == 0
    assert result["locked"] == 0


def test_lock_tolerances_are_arguments():
    ramp = lambda t: 0.9 + 0.01 * np.clip((t - WINDOW[0]) / (WINDOW[1] - WINDOW[0]), 0, 1)
    result = report(loop_run(vctrl=ramp), vctrl_tol=20e-3, drift_tol=20e-3)
    assert result["locked"] == 1


@pytest.mark.parametrize("start, end, message", [
    (120 * T_REF, 122 * T_REF, "2 whole reference cycles"),
    (5 * T_REF, 50 * T_REF, "after 5 reference cycles"),
    (50 * T_REF, 40 * T_REF, "empty"),
])
def test_lock_rejects_window(start, end, message):
    ref, edges, t, vctrl = loop_run()
    with pytest.raises(ValueError, match=message):
        measure.lock_report(ref, edges, N, t, vctrl, start, end)


def test_lock_rejects_short_vctrl():
    ref, edges, t, vctrl = loop_run()
    keep = t < 150 * T_REF
    with pytest.raises(ValueError, match="does not cover"):
        measure.lock_report(ref, edges, N, t[keep], vctrl[keep], *WINDOW)
