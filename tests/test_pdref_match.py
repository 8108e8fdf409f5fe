# ------------------------------------------------------------------------------
# test_pdref_match.py  replica delay match measurement
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from model import pdref_match, rawfile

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


# ------------------------------------------------------------------------------
# servo settling runs
# ------------------------------------------------------------------------------
SETTLE_FREF = 100e6
SETTLE_STEP = 50 * PS


def settle_plot(vservo_start, vservo_end, stop, delay=750 * PS, duty=0.5, fref=SETTLE_FREF,
                ringing=0.0):
    """Coarse settling run: refclk, a complementary pdref pair and a ramping vservo.

    ringing adds a 1 MHz cosine of that amplitude to vservo, which ends on a
    turning point.
    """
    period = 1 / fref
    time = np.arange(0, stop + SETTLE_STEP / 2, SETTLE_STEP)
    edge = 100 * PS
    phase = time % period
    refclk = np.interp(phase, [0, edge, period / 2, period / 2 + edge, period], [0, 1.8, 1.8, 0, 0])
    shifted = (time - delay) % period
    high = duty * period
    pdref = np.interp(shifted, [0, edge, high, high + edge, period], [0, 1.8, 1.8, 0, 0])
    vservo = np.linspace(vservo_start, vservo_end, time.size)
    vservo += ringing * np.cos(2 * np.pi * 1e6 * (time - stop))
    names = ["time", "v(refclk)", "v(pdref)", "v(pdref_b)", "v(xpd.vservo)", "v(xpd.avgp)",
             "v(xpd.avgn)"]
    columns = [time, refclk, pdref, 1.8 - pdref, vservo, np.full(time.size, 0.9),
               np.full(time.size, 0.9)]
    return rawfile.Plot("transient", names, np.column_stack(columns))


def fake_runs(monkeypatch, tmp_path, plots):
    """Replace ngspice and the raw reader with a queue of plots; return the decks run."""
    decks, queue = [], list(plots)

    def run(text, name, folder):
        decks.append(text)
        (Path(folder) / "pdref_match.raw").write_text("")
        return "", 1.5

    monkeypatch.setattr(pdref_match.ngspice, "run", run)
    monkeypatch.setattr(pdref_match.rawfile, "last", lambda path: queue.pop(0))
    monkeypatch.setattr(pdref_match, "deck", lambda *args, **kwargs: repr((args[5:], kwargs)))
    return decks


def settle_stop():
    return round(pdref_match.SETTLE_TIME * SETTLE_FREF) / SETTLE_FREF


def test_settle_continues_a_moving_run_from_its_end(monkeypatch, tmp_path):
    stop = settle_stop()
    decks = fake_runs(monkeypatch, tmp_path, [settle_plot(0.90, 0.60, stop),
                                              settle_plot(0.60, 0.60, stop, duty=0.502)])
    servo, settled, cpu = pdref_match.settle("header", "netlist", tmp_path, 1.8, SETTLE_FREF)
    assert len(decks) == 2
    assert "None" in decks[0] and "'vservo': 0.6" in decks[1]
    assert servo["vservo"] == pytest.approx(0.60, abs=1e-9)
    assert settled["runs"] == 2
    assert settled["duty"] == pytest.approx(0.502, abs=2e-4)
    assert settled["delay"] == pytest.approx(750 * PS, abs=2 * PS)
    assert cpu == pytest.approx(3.0)


def test_settle_stops_at_the_first_settled_run(monkeypatch, tmp_path):
    stop = settle_stop()
    decks = fake_runs(monkeypatch, tmp_path, [settle_plot(0.70, 0.70, stop, duty=0.498)])
    _, settled, _ = pdref_match.settle("header", "netlist", tmp_path, 1.8, SETTLE_FREF)
    assert len(decks) == 1
    assert settled["runs"] == 1
    assert settled["duty"] == pytest.approx(0.498, abs=2e-4)


def test_settle_fails_when_every_run_still_moves(monkeypatch, tmp_path):
    stop = settle_stop()
    runs = pdref_match.SETTLE_EXTENSIONS + 1
    decks = fake_runs(monkeypatch, tmp_path,
                      [settle_plot(0.9 - 0.1 * index, 0.8 - 0.1 * index, stop) for index in range(runs)])
    with pytest.raises(pdref_match.ngspice.SimulationError, match=f"still moves .* run {runs}"):
        pdref_match.settle("header", "netlist", tmp_path, 1.8, SETTLE_FREF)
    assert len(decks) == runs


def test_settle_truncated_run_fails(monkeypatch, tmp_path):
    stop = settle_stop()
    fake_runs(monkeypatch, tmp_path, [settle_plot(0.7, 0.7, stop / 2)])
    with pytest.raises(pdref_match.ngspice.SimulationError, match="run ended"):
        pdref_match.settle("header", "netlist", tmp_path, 1.8, SETTLE_FREF)


def test_settle_ringing_servo_is_not_settled_at_a_turning_point(monkeypatch, tmp_path):
    stop = settle_stop()
    decks = fake_runs(monkeypatch, tmp_path, [settle_plot(0.5, 0.5, stop, ringing=0.005),
                                              settle_plot(0.5, 0.5, stop)])
    _, settled, _ = pdref_match.settle("header", "netlist", tmp_path, 1.8, SETTLE_FREF)
    assert len(decks) == 2
    assert settled["runs"] == 2


def test_settle_from_a_given_start_and_length(monkeypatch, tmp_path):
    stop = round(2.2e-6 * SETTLE_FREF) / SETTLE_FREF
    start = {"vservo": 0.7, "avgp": 0.9, "avgn": 0.9}
    decks = fake_runs(monkeypatch, tmp_path, [settle_plot(0.68, 0.68, stop, duty=0.499)])
    servo, settled, _ = pdref_match.settle("header", "netlist", tmp_path, 1.8, SETTLE_FREF,
                                           start=start, length=2.2e-6)
    assert len(decks) == 1
    assert "'vservo': 0.7, 'avgp': 0.9, 'avgn': 0.9" in decks[0]
    assert servo["vservo"] == pytest.approx(0.68, abs=1e-9)
    assert settled["duty"] == pytest.approx(0.499, abs=2e-4)


def test_settle_shorter_than_its_window_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, [])
    with pytest.raises(ValueError, match="shorter than its window"):
        pdref_match.settle("header", "netlist", tmp_path, 1.8, SETTLE_FREF, length=0.9e-6)


def test_settle_given_length_cut_short_fails(monkeypatch, tmp_path):
    stop = round(2.2e-6 * SETTLE_FREF) / SETTLE_FREF
    fake_runs(monkeypatch, tmp_path, [settle_plot(0.7, 0.7, stop - 0.2e-6)])
    with pytest.raises(pdref_match.ngspice.SimulationError, match="run ended"):
        pdref_match.settle("header", "netlist", tmp_path, 1.8, SETTLE_FREF, length=2.2e-6)



def test_fine_run_spans_its_cycles_and_fails_cut_short(monkeypatch, tmp_path):
    settled = settle_plot(0.7, 0.7, settle_stop())
    short = settle_plot(0.7, 0.7, (pdref_match.FINE_CYCLES - 1) / SETTLE_FREF)
    fake_runs(monkeypatch, tmp_path, [settled, short])
    stops = []
    monkeypatch.setattr(pdref_match, "deck", lambda *args, **kwargs: stops.append(args[3]) or "")
    with pytest.raises(pdref_match.ngspice.SimulationError, match="run ended"):
        pdref_match.dt("header", "netlist", tmp_path, 1.8, SETTLE_FREF)
    assert stops[-1] == pytest.approx(pdref_match.FINE_CYCLES / SETTLE_FREF)
