# ------------------------------------------------------------------------------
# test_ring_tune.py  ring settling, drift and band table checks
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import ring_tune
from model.ngspice import SimulationError
from model.rawfile import Plot

F0 = 800e6
STEPS = 50


def ring_signal(stop, frequency):
    """Sine of instantaneous frequency frequency(t), 50 samples a cycle."""
    time = np.arange(0.0, stop, 1 / (STEPS * F0 * 1.1))
    phase = 2 * np.pi * np.cumsum(frequency(time)) * (time[1] - time[0])
    return time, np.sin(phase)


# ------------------------------------------------------------------------------
# drift between windows
# ------------------------------------------------------------------------------
def test_steady_ring_passes():
    time, signal = ring_signal(40e-9, lambda t: np.full_like(t, F0))
    first, second, drift = ring_tune.window_drift(time, signal, 10e-9, 20e-9, 30e-9)
    assert first == pytest.approx(F0, rel=1e-4)
    assert second == pytest.approx(F0, rel=1e-4)
    assert ring_tune.settled(drift)


def test_drifting_ring_is_flagged():
    # 1% fast at start, decaying with 20 ns: the second window is about 0.4% slower
    tau = 20e-9
    time, signal = ring_signal(60e-9, lambda t: F0 * (1 + 0.01 * np.exp(-t / tau)))
    first, second, drift = ring_tune.window_drift(time, signal, 10e-9, 20e-9, 30e-9)
    expected = (1 + 0.01 * tau / 10e-9 * (np.exp(-1.0) - np.exp(-1.5))) / \
               (1 + 0.01 * tau / 10e-9 * (np.exp(-0.5) - np.exp(-1.0))) - 1
    assert drift < 0
    assert drift == pytest.approx(expected, rel=0.15)
    assert not ring_tune.settled(drift)


def test_drift_limit_is_five_hundredths_of_a_percent():
    assert ring_tune.settled(4.9e-4)
    assert ring_tune.settled(-4.9e-4)
    assert not ring_tune.settled(5.1e-4)
    assert not ring_tune.settled(-5.1e-4)


def test_truncated_waveform_fails():
    time, signal = ring_signal(25e-9, lambda t: np.full_like(t, F0))
    with pytest.raises(SimulationError, match="before the window ends"):
        ring_tune.window_drift(time, signal, 10e-9, 20e-9, 30e-9)


def test_missing_waveform_fails():
    with pytest.raises(SimulationError, match="waveform holds 0 times"):
        ring_tune.window_drift(np.array([]), np.array([]), 0.0, 1e-9, 2e-9)


def test_stopped_ring_fails():
    time = np.linspace(0.0, 40e-9, 4000)
    with pytest.raises(SimulationError, match="no whole period"):
        ring_tune.window_drift(time, np.full_like(time, 0.3), 10e-9, 20e-9, 30e-9)


def test_worst_drift_in_both_orders():
    assert ring_tune.worst([1e-4, -3e-4, 2e-4]) == -3e-4
    assert ring_tune.worst([2e-4, -3e-4, 1e-4][::-1]) == -3e-4
    assert ring_tune.worst([3e-4, -1e-4]) == 3e-4
    assert ring_tune.worst([-1e-4, 3e-4]) == 3e-4
    with pytest.raises(SimulationError):
        ring_tune.worst([])


# ------------------------------------------------------------------------------
# bias filter time constant and waits
# ------------------------------------------------------------------------------
def test_time_constant_of_decay():
    time = np.arange(0.0, 40e-9, 1.25e-9)
    error = -0.012 * np.exp(-time / 2.5e-9) + 3e-5 * np.cos(7 * time / 1e-9)
    assert ring_tune.time_constant(time, error) == pytest.approx(2.5e-9, rel=0.05, abs=0)


def test_time_constant_needs_a_decay():
    time = np.arange(0.0, 40e-9, 1.25e-9)
    with pytest.raises(SimulationError, match="fewer than 3 samples"):
        ring_tune.time_constant(time, np.full_like(time, 1e-5))


def test_every_point_waits_five_time_constants():
    windows = [(0, 0.55), (20, 0.55), (63, 1.25)]
    for start, begin, middle, stop in ring_tune.schedule(windows):
        assert begin - start >= 5 * ring_tune.BIAS_TAU_MAX * (1 - 1e-9)
        assert start < begin < middle < stop


# ------------------------------------------------------------------------------
# band table
# ------------------------------------------------------------------------------
def test_overlap_picks_the_least_in_both_orders():
    # codes 0-1 share 60% of the narrower band, codes 1-2 share 20%
    table = [(0, 100.0, 110.0), (1, 96.0, 106.0), (2, 88.0, 98.0)]
    assert ring_tune.overlap(table) == pytest.approx(0.2)
    table = [(0, 100.0, 110.0), (1, 92.0, 102.0), (2, 90.0, 100.0)]
    assert ring_tune.overlap(table) == pytest.approx(0.2)


def test_pick_band_prefers_mid_window():
    table = [(0, 820e6, 900e6), (1, 760e6, 840e6), (2, 700e6, 810e6)]
    code, vctrl = ring_tune.pick_band(table, 800e6, 1.8)
    assert code == 1
    assert vctrl == pytest.approx(0.55 + 40 / 80 * 0.7)
    with pytest.raises(SimulationError, match="no band holds"):
        ring_tune.pick_band(table, 1e9, 1.8)


def test_ring_state_names_nodes_as_the_parent_does():
    names = ["time", "v(s1p)", "v(s1n)", "v(s2p)", "v(s2n)", "v(s3p)", "v(s3n)",
             "v(s4p)", "v(s4n)", "v(xring.xstage1.tail)", "v(nbias)",
             "v(m.xring.xstage1.xm1.msky130_fd_pr__nfet_01v8#body)"]
    data = np.arange(2 * len(names), dtype=float).reshape(2, len(names))
    state = ring_tune.ring_state(Plot("tran", names, data))
    assert state["xstage1.tail"] == data[-1, 9]
    assert state["s2n"] == data[-1, 4]
    assert "nbias" not in state
    assert not any("#" in name for name in state)


def test_tuning_root_on_a_curved_characteristic():
    # f = 800 MHz + 150 MHz/V x + 100 MHz/V2 x2 around the centre
    def f(x):
        return 780e6 + 150e6 * x + 100e6 * x ** 2
    offset, slope = ring_tune._quadratic_root(f(-0.05), f(0.0), f(0.05), 0.05, 800e6)
    assert f(offset) == pytest.approx(800e6, rel=1e-9)
    assert slope == pytest.approx(150e6 + 200e6 * offset, rel=1e-9)
    offset, slope = ring_tune._quadratic_root(f(0.05), f(0.0), f(-0.05), 0.05, 800e6)
    assert offset < 0 and slope < 0


def test_period_bound_covers_the_bands():
    # codes 0, 15, 16, 31 at both ends of the window (ring bench, tt, schematic)
    bands = {0: (1165.4e6, 1319.8e6), 15: (806.4e6, 897.2e6),
             16: (779.5e6, 865.1e6), 31: (600.7e6, 657.7e6)}
    fastest = bands[0][1]
    first = fastest / (1 + ring_tune.SPAN_BOUND)
    for code in (0, 15):
        assert ring_tune._period_bound(first, 0, code) >= 1 / min(bands[code])
    for code in (16, 31):
        assert ring_tune._period_bound(min(bands[15]), 15, code) >= 1 / min(bands[code])
    assert ring_tune._period_bound(min(bands[15]), 15, 31) < 2.5 / min(bands[31])


# ------------------------------------------------------------------------------
# band search
# ------------------------------------------------------------------------------
def search_with(monkeypatch, law, target, measured=None):
    decks = []

    def sweep(header, netlist, folder, windows, vdd, name, step, *args, **kwargs):
        decks.append([code for code, _ in windows])
        return [{"frequency": law(code)} for code, _ in windows], 1.0, None, None

    monkeypatch.setattr(ring_tune, "settled_sweep", sweep)
    code, cpu = ring_tune.search_band("h", "n", "f", target, 1.8, measured=measured)
    return code, cpu, decks


def sequencer(law, target, bits=6):
    """The sequencer's own search: bits from the top, then the nearer neighbour."""
    code = 0
    for bit in reversed(range(bits)):
        if law(code | (1 << bit)) >= target:
            code |= 1 << bit
    if law(code) < target:
        return code
    neighbour = min(code + 1, 63)
    return neighbour if abs(law(neighbour) - target) < abs(law(code) - target) else code


def falling(code):
    return 1.2e9 / (1 + 0.02 * code)


def bowed(code):
    """Bands far off a straight line in period, as a bank with a weak top bit."""
    return 1.2e9 / (1 + 0.05 * code - 0.0004 * code ** 2)


@pytest.mark.parametrize("law", [falling, bowed])
@pytest.mark.parametrize("target", [800e6, 640e6, 1.0e9, 1.19e9, 700e6, 900e6])
def test_search_band_picks_the_sequencers_code(monkeypatch, law, target):
    code, _, decks = search_with(monkeypatch, law, target)
    assert code == sequencer(law, target)
    assert decks[0] == [0, 63]
    runs = len({code for deck in decks for code in deck})
    assert runs <= (5 if law is falling else 12)


def test_search_band_keeps_the_nearer_code(monkeypatch):
    for target in (800e6, 640e6, 1.0e9):
        code, _, _ = search_with(monkeypatch, falling, target)
        assert code == min(range(64), key=lambda c: abs(falling(c) - target))


def test_search_band_ends_of_the_range(monkeypatch):
    code, _, decks = search_with(monkeypatch, falling, 2e9)
    assert code == 0 and decks == [[0, 63]]
    code, _, decks = search_with(monkeypatch, falling, 100e6)
    assert code == 63 and decks == [[0, 63]]


def test_search_band_hands_back_its_frequencies(monkeypatch):
    measured = {}
    code, _, decks = search_with(monkeypatch, bowed, 800e6, measured)
    assert code == sequencer(bowed, 800e6)
    assert measured == {run: bowed(run) for deck in decks for run in deck}


def test_search_band_counts_cpu(monkeypatch):
    _, cpu, decks = search_with(monkeypatch, bowed, 800e6)
    assert cpu == pytest.approx(len(decks))


def test_search_band_takes_known_ends(monkeypatch):
    measured = {0: falling(0), 63: falling(63)}
    code, _, decks = search_with(monkeypatch, falling, 800e6, measured)
    assert code == sequencer(falling, 800e6)
    assert all(0 not in deck and 63 not in deck for deck in decks)


def test_search_band_fails_on_bands_out_of_order(monkeypatch):
    def swapped(code):
        return falling(code ^ 1) if 10 <= code <= 30 else falling(code)

    with pytest.raises(SimulationError, match="do not fall"):
        search_with(monkeypatch, swapped, 800e6)


# ------------------------------------------------------------------------------
# band table with weights out of order
# ------------------------------------------------------------------------------
def swapped_units(code):
    """Capacitance units of a bank whose bit 4 and bit 5 capacitors are exchanged."""
    return (code & 15) + (32 if code & 16 else 0) + (16 if code & 32 else 0)


def band_law(units, vctrl):
    return 1.3e9 / (1 + 0.035 * units) * (1.0 if vctrl > 1.0 else 0.9)


def table_with(monkeypatch, units, probe_error=1.0):
    """band_table on a fake sweep that fails a window too short for a whole period.

    A window holds two rising crossings at any phase only if it lasts two periods.
    The probe reads the first code of a chunk at the top of the window, times
    probe_error.
    """
    runs = []

    def sweep(header, netlist, folder, windows, vdd, name, step, *args, period, **kwargs):
        runs.append((name, step))
        results = []
        for code, vctrl in windows:
            frequency = band_law(units(code), vctrl)
            if ring_tune.TABLE_PERIODS * period(code) < 2 / frequency:
                raise SimulationError("no whole period between 1e-9 and 2e-9 s")
            results.append({"frequency": frequency, "drift": 0.0, "extensions": 0})
        return results, 1.0, None, None

    def probe(header, netlist, folder, vdd, code=0):
        return band_law(units(code), 1.25) * probe_error, 1.0

    monkeypatch.setattr(ring_tune, "settled_sweep", sweep)
    monkeypatch.setattr(ring_tune, "_probe", probe)
    table, cpu = ring_tune.band_table("h", "n", "f", 1.8)
    return table, cpu, runs


def test_band_table_of_a_binary_bank_needs_no_retry(monkeypatch):
    table, cpu, runs = table_with(monkeypatch, lambda code: code)
    assert sorted(name for name, _ in runs) == [f"ring_bands_{first}"
                                                for first in (0, 16, 32, 48)]
    assert ring_tune.overlap(table) > 0.3
    assert cpu == pytest.approx(8.0)


def test_band_table_step_follows_each_chunk_probe(monkeypatch):
    _, _, runs = table_with(monkeypatch, lambda code: code)
    steps = dict(runs)
    for first in (0, 16, 32, 48):
        expected = 1 / (ring_tune.TABLE_STEPS * band_law(first, 1.25) * 1.02)
        assert steps[f"ring_bands_{first}"] == pytest.approx(expected, rel=1e-9)
    assert steps["ring_bands_48"] > 2 * steps["ring_bands_0"]


def test_band_table_reports_a_bank_with_bits_out_of_order(monkeypatch):
    table, cpu, runs = table_with(monkeypatch, swapped_units)
    assert [code for code, _, _ in table] == list(range(64))
    assert table[16][1] == pytest.approx(band_law(32, 0.55), rel=1e-9)
    assert table[32][1] == pytest.approx(band_law(16, 0.55), rel=1e-9)
    assert ring_tune.overlap(table) == pytest.approx(0.0)


def test_band_table_retries_a_chunk_whose_probe_reads_fast(monkeypatch):
    table, cpu, runs = table_with(monkeypatch, lambda code: code, probe_error=3.0)
    wide = [(name, step) for name, step in runs if name.endswith("_wide")]
    assert wide and all(step == pytest.approx(1 / (ring_tune.TABLE_STEPS * ring_tune.FASTEST))
                        for _, step in wide)
    assert table[40][2] == pytest.approx(band_law(40, 1.25), rel=1e-9)


def test_band_table_other_failures_are_not_retried(monkeypatch):
    def sweep(*args, **kwargs):
        raise SimulationError("code 3 at vctrl 0.550 V still drifts by 0.100%")

    monkeypatch.setattr(ring_tune, "settled_sweep", sweep)
    monkeypatch.setattr(ring_tune, "_probe", lambda *args: (1.3e9, 1.0))
    with pytest.raises(SimulationError, match="still drifts"):
        ring_tune.band_table("h", "n", "f", 1.8)


# ------------------------------------------------------------------------------
# highest band
# ------------------------------------------------------------------------------
def top_with(monkeypatch, law):
    runs = []

    def sweep(header, netlist, folder, windows, vdd, name, step, *args, period, **kwargs):
        runs.append((name, step, list(windows)))
        return ([{"frequency": law(code, vctrl), "drift": 0.0, "extensions": 0}
                 for code, vctrl in windows], 2.0, None, None)

    monkeypatch.setattr(ring_tune, "settled_sweep", sweep)
    monkeypatch.setattr(ring_tune, "_probe", lambda *args, **kwargs: (1.25e9, 1.0))
    return ring_tune.top_band("h", "n", "f", 1.8), runs


def test_top_band_reads_the_faster_window_end(monkeypatch):
    found, runs = top_with(monkeypatch, lambda code, vctrl: band_law(code, vctrl))
    assert found["fmax"] == pytest.approx(band_law(0, 1.25), rel=1e-12)
    assert found["low"] == pytest.approx(0.9 * found["high"], rel=1e-12)
    assert found["cpu"] == pytest.approx(3.0)
    assert runs[0][1] == pytest.approx(1 / (ring_tune.TABLE_STEPS * 1.25e9 * 1.02))


def test_top_band_takes_the_low_end_where_it_is_faster(monkeypatch):
    found, _ = top_with(monkeypatch, lambda code, vctrl: band_law(code, 2.0 - vctrl))
    assert found["fmax"] == pytest.approx(band_law(0, 1.25), rel=1e-12)
    assert found["fmax"] == found["low"] > found["high"]


def test_top_band_fails_where_code_1_is_faster(monkeypatch):
    with pytest.raises(SimulationError, match="not the highest band"):
        top_with(monkeypatch, lambda code, vctrl: band_law(1 - code, vctrl))


def test_probe_window_of_the_top_code_is_unchanged():
    start, settle, middle, stop = ring_tune.probe_window(0)
    assert (start, settle, stop) == (0.0, pytest.approx(25e-9), pytest.approx(30e-9))
    assert middle == pytest.approx(27.5e-9)


def test_probe_window_holds_two_periods_of_a_slow_code():
    for code in (16, 32, 48, 63):
        _, settle, _, stop = ring_tune.probe_window(code)
        assert settle == pytest.approx(25e-9)
        assert stop - settle == pytest.approx(4 * ring_tune.period_estimate(code))
    assert ring_tune.probe_window(48)[3] > ring_tune.probe_window(16)[3]
