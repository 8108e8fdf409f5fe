# ------------------------------------------------------------------------------
# test_edge_model.py  closed forms, phase map and lock points
# ------------------------------------------------------------------------------
import numpy as np
import pytest
from scipy import signal

from model import edge_model
from model.edge_model import (Amplifier, Detector, Filter, Injection, Loop, Ring, State,
                              TWO_PI)

FREF  = 100e6
MID   = 128                 # vref mid-scale code
RATIO = 8
T0    = 1 / (RATIO * FREF)


# ------------------------------------------------------------------------------
# Synthetic loop
# ------------------------------------------------------------------------------
def triangle_detector(k_pd=0.3, points=64):
    """Triangular characteristic of slope k_pd, null at zero lag."""
    phases = np.linspace(-np.pi, np.pi, points, endpoint=False)
    volts = k_pd * (np.pi / 2 - np.abs(np.abs(phases) - np.pi / 2)) * np.sign(phases)
    return Detector(phases=phases, volts=volts, null=np.radians(95.625), slope=k_pd)


def sine_injection(peak=40e-12, zero=0.375, points=32):
    """Half-period response falling through zero at zero (T0)."""
    phases = np.arange(points) / points * 0.5
    advances = -peak * np.sin(4 * np.pi * (phases - zero))
    return Injection(phases=phases, advances=advances, period=T0)


def synthetic_loop(k_pd=0.3, gain=2.8, kvco=140e6, r1=475e3, r2=25e3, c=20e-12, c3=0.4e-12,
                   offset=0.0, dt=0.0, injection=None, limits=(0.0, 1.8)):
    dac = np.linspace(0.55, 1.25, 256)
    amplifier = Amplifier(vref=dac[[0, 255]], gain=np.array([gain, gain]),
                          offset=np.array([offset, offset]), low=limits[0], high=limits[1])
    ring = Ring(code=15, vctrl=0.9, frequency=RATIO * FREF, kvco=kvco, kvdd=0.0, vdd=1.8)
    return Loop(detector=triangle_detector(k_pd), amplifier=amplifier,
                loop_filter=Filter(r1=r1, r2=r2, c=c, c3=c3), ring=ring,
                injection=injection or sine_injection(), dac=dac, fref=FREF,
                ratio=RATIO, dt=dt)


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------
def test_plan_figures():
    assert edge_model.bl_mhz(7.9e7, 0.05) == pytest.approx(0.9875, rel=1e-6)
    assert edge_model.pull_in_pct(7.9e7, 0.05, 100e6) == pytest.approx(3.976, rel=1e-3)


def test_k_dc_of_a_linear_loop():
    kdc = edge_model.k_dc(0.3, 2.8, 1.0, 140e6, 8)
    assert kdc == pytest.approx(0.84 * 2 * np.pi * 140e6 / 8, rel=1e-9)
    assert kdc == pytest.approx(9.236e7, rel=1e-3)
    assert edge_model.bl_mhz(kdc, 0.05) == pytest.approx(1.1545, rel=1e-3)
    assert edge_model.pull_in_pct(kdc, 0.05, 100e6) == pytest.approx(4.648, rel=1e-3)


def test_loop_figures_follow_its_blocks():
    loop = synthetic_loop()
    assert loop.a == pytest.approx(0.05, rel=1e-9)
    assert loop.kdc == pytest.approx(9.236e7, rel=1e-3)
    assert loop.bl_mhz == pytest.approx(1.1545, rel=1e-3)
    doubled = synthetic_loop(gain=5.6)
    assert doubled.kdc == pytest.approx(2 * loop.kdc, rel=1e-9)


def test_spur_of_the_plan():
    assert edge_model.spur_dbc(23e-12, 800e6) == pytest.approx(-34.7, abs=0.2)
    assert edge_model.spur_dbc(46e-12, 800e6) == pytest.approx(-28.3, abs=0.2)


def test_spur_from_a_sampled_sawtooth():
    f0, fref, dj = 800e6, 100e6, 23e-12
    samples = 4096 * 16
    time = np.arange(samples) / (fref * 4096)
    phase = TWO_PI * f0 * dj * ((time * fref) % 1.0 - 0.5)
    carrier = np.exp(1j * phase)
    spectrum = np.abs(np.fft.fft(carrier)) / samples
    sideband = spectrum[16] / spectrum[0]
    assert 20 * np.log10(sideband) == pytest.approx(edge_model.spur_dbc(dj, f0), abs=0.01)


def test_sawtooth_dj():
    assert edge_model.sawtooth_dj(-0.0005, 8, 1.25e-9) == pytest.approx(5e-12, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Time-domain loop against the closed forms
# ------------------------------------------------------------------------------
def test_static_phase_error_is_dw_over_kdc():
    """Without injection a frequency offset settles at dw / K_DC (eq. 2.2.1)."""
    loop = synthetic_loop()
    error = 2e-3
    shifted = loop.with_offset(error, loop.dac[MID])
    state = State(shifted.psi_null, loop.dac[MID], loop.dac[MID], MID)
    state, _ = shifted.run(state, 20000, inject=False)
    lag = shifted.lag(state.psi)
    expected = edge_model.static_phase_error(0.0, 0.3, TWO_PI * FREF * error, shifted.kdc)
    assert -lag == pytest.approx(expected, rel=0.01)


def test_wrong_sign_diverges():
    loop = synthetic_loop(kvco=-140e6)
    loop = loop.with_offset(1e-4, loop.dac[MID])
    state = State(loop.psi_null, loop.dac[MID], loop.dac[MID], MID)
    state, trace = loop.run(state, 5000, inject=False)
    assert abs(loop.lag(state.psi)) > 0.1


def test_phase_step_follows_second_order_loop():
    """Without injection a phase step decays as (1 + s tau1) / (tau1 s^2 + (1 + K tau2) s + K)."""
    loop = synthetic_loop()
    loop = loop.with_offset(0.0, loop.dac[MID])
    step = 0.05
    state = State(loop.psi_null + step, loop.dac[MID], loop.dac[MID], MID)
    _, trace = loop.run(state, 1500, inject=False)
    errors = (trace[:, 0] - loop.psi_null) / step

    tau1 = (loop.loop_filter.r1 + loop.loop_filter.r2) * loop.loop_filter.c
    tau2 = loop.loop_filter.r2 * loop.loop_filter.c
    system = signal.lti([tau1, 1], [tau1, 1 + loop.kdc * tau2, loop.kdc])
    # Cycle k ends at (k + 1) Tref; the sampled loop leads the continuous one by about half a cycle.
    time = (np.arange(1500) + 0.5) * loop.tref
    _, expected = signal.impulse(system, T=time)
    assert np.max(np.abs(errors - expected)) < 0.03
    assert np.min(expected) < -0.02
    assert edge_model.settling_time(errors, loop.tref) == pytest.approx(
        edge_model.settling_time(expected, loop.tref), rel=0.1)


def test_settling_time_needs_a_settled_tail():
    with pytest.raises(ValueError, match="not settled"):
        edge_model.settling_time(np.ones(10), 1e-8)
    assert edge_model.settling_time([1.0, 0.5, 0.04, 0.01], 1e-8) == pytest.approx(2e-8)


# ------------------------------------------------------------------------------
# Phase map and lock points
# ------------------------------------------------------------------------------
def test_phase_map_fixed_point_and_slope():
    injection = sine_injection(peak=40e-12, zero=0.4, points=400)
    zeros = injection.stable_zeros()
    assert len(zeros) == 1
    zero, beta = zeros[0]
    assert zero == pytest.approx(0.4, abs=1e-3)
    assert beta == pytest.approx(40e-12 * 4 * np.pi / T0, rel=0.01, abs=0)

    # iterate the map with a residual error: fixed point where g = -N eps T0
    error = -5e-4
    psi = 0.38
    for _ in range(200):
        psi += injection.advance(psi) / T0 + RATIO * error
    expected = 0.4 + np.arcsin(RATIO * error * T0 / 40e-12) / (4 * np.pi)
    assert psi % 0.5 == pytest.approx(expected, abs=1e-3)


def test_two_lock_points_per_ring_period():
    loop = synthetic_loop()
    starts = np.linspace(0, 1, 64, endpoint=False) + 0.004
    ends = []
    for start in starts:
        psi = start
        for _ in range(400):
            psi += loop.injection.advance(psi) / T0
        ends.append(psi % 1.0)
    ends = np.array(ends)
    near_first = np.abs(ends - 0.375) < 1e-3
    near_second = np.abs(ends - 0.875) < 1e-3
    assert np.all(near_first | near_second)
    assert 20 < np.count_nonzero(near_first) < 44


def test_sixteen_lock_points_per_reference_period():
    loop = synthetic_loop()
    points = {loop.lock_point(loop.psi_null + k / 2) for k in range(16)}
    assert points == set(range(16))
    assert loop.lock_point(loop.psi_null + 0.5) == 1
    assert loop.lock_point(loop.psi_null - 0.5) == 15


def test_hold_range_both_sides():
    period = 1.2626e-9
    phases = np.arange(64) / 128
    wave = np.sin(4 * np.pi * phases)
    advances = 58.2e-12 * np.maximum(wave, 0) - 13.6e-12 * np.maximum(-wave, 0)
    slow, fast = Injection(phases=phases, advances=advances, period=period).hold_pct(8)
    assert slow == pytest.approx(0.576, abs=0.002)
    assert fast == pytest.approx(0.135, abs=0.002)
    slow, fast = Injection(phases=phases, advances=-advances, period=period).hold_pct(8)
    assert (slow, fast) == pytest.approx((0.135, 0.576), abs=0.002)


# ------------------------------------------------------------------------------
# Equilibrium and centring
# ------------------------------------------------------------------------------
def test_equilibrium_with_offset_and_centring():
    loop = synthetic_loop(offset=0.0)
    shifted = loop.with_offset(0.019, loop.dac[MID])
    prediction = shifted.predict()
    target = shifted.ring.vctrl_for(RATIO * FREF)
    step = shifted.dac[1] - shifted.dac[0]
    assert abs(prediction["vref"] - target) <= step
    assert prediction["vctrl"] == pytest.approx(target, abs=0.5 * step + 1e-3)
    assert prediction["lock_point"] == 0
    assert abs(prediction["error"]) < 1e-3
    assert prediction["dj"] == pytest.approx(abs(prediction["error"]) / FREF, rel=1e-9)


def test_null_sits_one_stage_before_s2p():
    loop = synthetic_loop()
    assert np.degrees(loop.design_null) == pytest.approx(95.625, abs=1e-9)
    assert loop.psi_null == pytest.approx(0.875, abs=1e-12)
    late = synthetic_loop(dt=25e-12)
    assert late.psi_null == pytest.approx(0.875 - 0.02, abs=1e-12)


def test_dj_is_beta_dt():
    """A pdref late by dt leaves a sawtooth of beta dt / (1 - beta / 2) where vctrl sits on vref.

    The detector sees the ring half a kick after the pulse, so half the
    correction adds to dt. vctrl crosses vref in lock between two fine codes,
    and the sawtooth of the null lies between theirs.
    """
    dt = 10e-12
    loop = synthetic_loop(dt=dt)
    loop = loop.with_offset(0.0, loop.dac[MID])
    beta = loop.zero[1]
    assert beta == pytest.approx(40e-12 * 4 * np.pi / T0, rel=0.01, abs=0)
    code = loop.turn(MID, inject=True)
    sawtooth = [abs(loop.error(loop.equilibrium(other, True).vctrl)) / FREF
                for other in (code, code + 1)]
    expected = beta * dt / (1 - beta / 2)
    assert min(sawtooth) - 0.02 * expected <= expected <= max(sawtooth) + 0.02 * expected
    assert max(sawtooth) - min(sawtooth) < 0.4 * expected
    # pdref late puts the ring behind the zero, where the pulse advances it: slow ring
    assert loop.error(loop.equilibrium(code, True).vctrl) < 0


@pytest.mark.parametrize("dt", [10e-12, -15e-12])
def test_alignment_centring_nulls_the_first_edge(dt):
    """Centred on the alignment detector, the first edge lies within a fine step of its null."""
    loop = synthetic_loop(dt=dt)
    loop = loop.with_offset(0.0, loop.dac[MID])
    prediction = loop.predict()
    code = prediction["code"]
    edges = [loop.first_edge(loop.equilibrium(other, True).psi) for other in (code - 1, code, code + 1)]
    step = max(abs(edges[2] - edges[1]), abs(edges[1] - edges[0]))
    assert abs(edges[1]) <= step
    assert step < 3e-12
    assert prediction["dj"] <= abs(edges[1]) + 1e-15


@pytest.mark.parametrize("offset", [2e-3, -1.5e-3])
def test_matched_model_recovers_the_loop_offset(offset):
    """A model matched to another loop's settled lock at one code finds that
    loop's amplifier offset and centres on its code."""
    truth = synthetic_loop(offset=offset, dt=10e-12).with_offset(0.004, 0.9)
    code = truth.predict()["code"] + 3
    settled = truth.equilibrium(code, inject=True)
    error = truth.error(settled.vctrl)

    nominal = synthetic_loop(dt=10e-12).with_offset(-0.006, 0.9)
    matched = nominal.matched(code, error, settled.vctrl)
    found = matched.equilibrium(code, inject=True)
    assert found.vctrl == pytest.approx(settled.vctrl, abs=1e-6)
    assert matched.error(found.vctrl) == pytest.approx(error, abs=1e-7)
    assert matched.amplifier.offset[0] == pytest.approx(offset, abs=0.1 * abs(offset))
    assert matched.predict()["code"] == truth.predict()["code"]


def test_matched_model_outside_the_hold_range_fails():
    loop = synthetic_loop()
    with pytest.raises(ValueError):
        loop.matched(MID, 0.0, 1.6)


def test_equilibrium_is_a_fixed_point_of_the_cycle():
    loop = synthetic_loop(offset=1e-3, dt=20e-12)
    loop = loop.with_offset(0.004, loop.dac[MID])
    for code in (20, 32, 44):
        state = loop.equilibrium(code, inject=True)
        following = loop.cycle(state, inject=True)
        assert following.psi == pytest.approx(state.psi, abs=1e-9)
        assert following.vctrl == pytest.approx(state.vctrl, abs=1e-9)
        assert following.node == pytest.approx(state.node, abs=1e-9)


def test_equilibrium_follows_vctrl_error():
    loop = synthetic_loop()
    at_mid = loop.equilibrium(32, inject=True)
    higher = loop.equilibrium(40, inject=True)
    assert higher.vctrl > at_mid.vctrl
    # ring fast at higher vctrl: the pulse must retard it
    assert loop.injection.advance(higher.psi) < 0


def test_filter_exact_step_against_fine_integration():
    loop_filter = Filter(r1=475e3, r2=25e3, c=20e-12, c3=0.4e-12)
    vctrl, node, mean = loop_filter.step(0.9, 0.85, 1.1, 10e-9)
    steps = 200000
    h = 10e-9 / steps
    v, x, total = 0.9, 0.85, 0.0
    for _ in range(steps):
        dv = ((1.1 - v) / 475e3 - (v - x) / 25e3) / 0.4e-12
        dx = (v - x) / 25e3 / 20e-12
        total += v * h
        v, x = v + dv * h, x + dx * h
    assert vctrl == pytest.approx(v, abs=2e-5)
    assert node == pytest.approx(x, abs=1e-7)
    assert mean == pytest.approx(total / 10e-9, abs=2e-5)


def test_filter_without_c3():
    loop_filter = Filter(r1=475e3, r2=25e3, c=20e-12, c3=0.0)
    vctrl, node, _ = loop_filter.step(1.0, 1.0, 1.0, 10e-9)
    assert (vctrl, node) == pytest.approx((1.0, 1.0))
    _, node, _ = loop_filter.step(0.9, 0.9, 1.0, 10e-6)
    assert node == pytest.approx(1.0 - 0.1 * np.exp(-1.0), rel=1e-6)


def test_short_phase_response_fails():
    with pytest.raises(ValueError, match="8 or more"):
        Injection(phases=np.arange(4) / 8, advances=np.zeros(4), period=T0)


def fine_step(loop, code):
    """First-edge shift of one fine code at code (s)."""
    edges = [loop.first_edge(loop.equilibrium(other, True).psi) for other in (code, code + 1)]
    return abs(edges[1] - edges[0])


@pytest.mark.parametrize("offset", [3e-12, -3e-12])
def test_alignment_centring_cancels_the_detector_offset(offset):
    """The two chop states' turns straddle the null by the offset, and their
    mean lands where the centring with no offset does."""
    loop = synthetic_loop(dt=10e-12).with_offset(0.0, 0.9)
    start = loop.predict()["track_code"]
    plain = loop.align_centre(start)
    centred = loop.align_centre(start, offset)
    assert abs(centred.code - plain.code) <= 1
    assert abs(loop.first_edge(centred.psi)) < 3e-12


def test_alignment_walk_reads_each_state_turn():
    """Readings of known turns: the walk ends at the code above the mean of
    the two lower codes, whichever side it starts on."""
    def read(code):
        return code <= 40, code <= 46

    loop = synthetic_loop()
    for start in (34, 52, 43):
        assert loop.align_walk(start, read) == (44, False)


@pytest.mark.parametrize("stuck", [True, False])
def test_stuck_detector_walks_five_codes_and_fails(stuck):
    """A stuck raw output reads as a tie at every code (the chop inverts one
    state): the walk never leaves five codes of TRACK's, then fails there."""
    loop = synthetic_loop()
    seen = []

    def read(code):
        seen.append(code)
        return (not stuck, stuck)

    assert loop.align_walk(120, read) == (120, True)
    assert max(abs(code - 120) for code in seen) == 5


def test_alignment_walk_crosses_a_tie_from_an_agreed_side():
    """Entering the span between the turns from one side, the walk may cross
    eleven codes of ties, and no more."""
    loop = synthetic_loop()
    assert loop.align_walk(104, lambda code: (code <= 110, code <= 121), coarse=False) == (116, False)
    assert loop.align_walk(104, lambda code: (code <= 110, code <= 122), coarse=False) == (104, True)
    assert loop.align_walk(104, lambda code: (code <= 121, code <= 110), coarse=False) == (116, False)


def test_alignment_walk_stays_within_its_reach():
    """Both states agree all the way: the walk stops at ALIGN_REACH from its start."""
    loop = synthetic_loop()
    seen = []

    def read(code):
        seen.append(code)
        return True, True

    assert loop.align_walk(100, read) == (100, True)
    assert max(seen) - 100 <= edge_model.ALIGN_REACH


@pytest.mark.parametrize("swap", [False, True])
def test_tie_from_the_start_reaches_five_codes(swap):
    """Starting between the turns, a tie finds a turn five codes away on
    either side, and fails where the nearer turn lies six codes away."""
    loop = synthetic_loop()

    def turns(high, low):
        def read(code):
            pair = (code <= high, code <= low)
            return pair[::-1] if swap else pair
        return read

    assert loop.align_walk(120, turns(124, 115)) == (120, False)
    assert loop.align_walk(120, turns(125, 114)) == (120, True)


@pytest.mark.parametrize("sign", [1, -1])
def test_alignment_single_state_offset_within_and_beyond_the_span(sign):
    """A single-state offset of two and a half fine steps ends within a fine
    step of the null; ten fine steps fail and leave TRACK's code."""
    loop = synthetic_loop(dt=10e-12).with_offset(0.0, 0.9)
    start = loop.predict()["track_code"]
    step = fine_step(loop, start)
    centred = loop.align_centre(start, sign * 2.5 * step)
    assert abs(loop.first_edge(centred.psi)) <= step
    reached, failed = loop.align_walk(start, lambda code: loop.align_readings(code, sign * 10 * step))
    assert failed and reached == start


def test_tie_reach_spans_five_fine_codes_each_way():
    loop = synthetic_loop(dt=10e-12).with_offset(0.0, 0.9)
    start = loop.predict()["track_code"]
    step = fine_step(loop, start)
    here = loop.first_edge(loop.equilibrium(start, True).psi)
    early, late = loop.tie_reach(start)
    assert 4 * step < here - early < 6 * step
    assert 4 * step < late - here < 6 * step
    edges = [loop.first_edge(loop.equilibrium(code, True).psi) for code in (start - 1, start + 1)]
    assert loop.tie_reach(start, 1) == tuple(edges)


def test_tie_reach_beyond_the_lock_is_infinite():
    """A weak pulse: the lock at a far code sits at another lock point or
    nowhere, which reads as an infinite first edge on that side."""
    loop = synthetic_loop(dt=10e-12, injection=sine_injection(peak=10e-12)).with_offset(0.0, 0.9)
    start = loop.predict()["track_code"]
    early, late = loop.tie_reach(start, 60)
    assert early == -np.inf and 0 < late < 10e-12
    assert loop.tie_reach(start, 80) == (-np.inf, np.inf)
    with pytest.raises(ValueError):
        synthetic_loop().with_offset(0.0, 0.9).tie_reach(0)


def test_alignment_walk_outside_the_lock_fails():
    loop = synthetic_loop().with_offset(0.0, 0.9)
    with pytest.raises(ValueError):
        loop.align_centre(0, 0.0)
