# ------------------------------------------------------------------------------
# test_ring_bias.py  ring range with the bias cell: deck and measurement
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import ring_bias  # noqa: E402
from model.ngspice import SimulationError  # noqa: E402
from model.rawfile import Plot, RawFileError  # noqa: E402

NAMES = ["time", "v(s2p)", "v(s2n)", "v(vctrl)", "v(nring)", "v(vlo)", "v(vhi)"]


@pytest.fixture
def env(tmp_path):
    """A run folder whose cell netlist holds no drawn ring."""
    (tmp_path / "cells.spice").write_text(".subckt bias vdd vss bias_en nbias ntail vlo vhi nring\n.ends\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}


def ring_plot(frequency, stop, vctrl=1.19, nring=0.79, growth=0.0):
    """s2p - s2n of a ring at frequency (1 + growth t / stop), 100 samples a cycle."""
    time = np.arange(0.0, stop, 1 / (100 * frequency))
    rate = frequency * (1 + growth * time / stop)
    phase = 2 * np.pi * np.cumsum(rate) * (time[1] - time[0])
    half = 0.5 * np.sin(phase)
    data = np.column_stack([time, 0.9 + half, 0.9 - half, np.full_like(time, vctrl),
                            np.full_like(time, nring), np.full_like(time, 0.52),
                            np.full_like(time, 1.19)])
    return Plot("Transient Analysis", NAMES, data)


def fake_runs(monkeypatch, plots):
    """point() reads plots[name] in place of ngspice's raw file."""
    monkeypatch.setattr(ring_bias, "run", lambda text, name, folder: ("", 10.0))
    monkeypatch.setattr(ring_bias.rawfile, "read", lambda path: [plots[Path(path).stem]])


def stop_of(slowest):
    return ring_bias.windows(slowest)[2]


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, band, end, fastest, slowest", ring_bias.POINTS)
def test_deck_holds_vctrl_at_the_bias_cells_window_end(env, name, band, end, fastest, slowest):
    text = ring_bias.deck(env, name, band, end, fastest, slowest)
    assert f"efollow vctrl 0 {end} 0 1" in text
    assert "xbias vdd vss bias_en nbias ntail vlo vhi nring bias" in text
    assert "vctrl nring inj" in text
    assert "ibias" not in text
    for bit in range(6):
        high = f"xtie_band{bit} vss vss vdd vdd band{bit} band{bit}_unused"
        assert (high in text) == bool((band >> bit) & 1)


def test_top_is_band_0_at_vhi_and_bottom_band_63_at_vlo():
    points = {name: (band, end) for name, band, end, *_ in ring_bias.POINTS}
    assert points == {"top": (0, "vhi"), "bottom": (63, "vlo")}


def test_step_and_windows_follow_the_bounds(env):
    text = ring_bias.deck(env, "top", 0, "vhi", 2.0e9, 400e6)
    assert ".tran 1e-11 " in text
    start, middle, stop = ring_bias.windows(400e6)
    assert start == pytest.approx(80e-9)
    assert middle - start == pytest.approx(7.5e-9)
    assert stop - middle == pytest.approx(7.5e-9)


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("top, bottom", [(738e6, 639e6), (1615e6, 164e6)])
def test_figures_name_each_point(env, monkeypatch, capsys, top, bottom):
    fake_runs(monkeypatch, {"top": ring_plot(top, stop_of(400e6) + 1e-9, vctrl=1.188),
                            "bottom": ring_plot(bottom, stop_of(150e6) + 1e-9, vctrl=0.523)})
    monkeypatch.setattr(ring_bias, "environment", lambda: env)
    monkeypatch.setattr(sys, "argv", ["ring_bias.py"])
    ring_bias.main()
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["fmax_mhz"]) == pytest.approx(top / 1e6, rel=2e-4)
    assert float(found["fmin_mhz"]) == pytest.approx(bottom / 1e6, rel=2e-4)
    assert float(found["top_vctrl"]) == pytest.approx(1.188)
    assert float(found["bottom_vctrl"]) == pytest.approx(0.523)
    assert float(found["cpu_s"]) == pytest.approx(20.0)


def test_drifting_point_fails(env, monkeypatch):
    # 1% over the run: the two windows differ by about 0.1%
    fake_runs(monkeypatch, {"top": ring_plot(740e6, stop_of(400e6) + 1e-9, growth=0.01),
                            "bottom": ring_plot(300e6, stop_of(150e6) + 1e-9)})
    monkeypatch.setattr(ring_bias, "environment", lambda: env)
    monkeypatch.setattr(sys, "argv", ["ring_bias.py"])
    with pytest.raises(SimulationError, match="top drifts by"):
        ring_bias.main()


def test_steady_point_reads_no_drift(env, monkeypatch):
    fake_runs(monkeypatch, {"top": ring_plot(740e6, stop_of(400e6) + 1e-9)})
    found = ring_bias.point(env, "top", 0, "vhi", 2.0e9, 400e6)
    assert abs(found["drift"]) < 1e-4


def test_truncated_run_fails(env, monkeypatch):
    fake_runs(monkeypatch, {"bottom": ring_plot(300e6, stop_of(150e6) / 2)})
    with pytest.raises(SimulationError, match="before the window ends"):
        ring_bias.point(env, "bottom", 63, "vlo", 1.0e9, 150e6)


def test_missing_raw_file_fails(env, monkeypatch):
    monkeypatch.setattr(ring_bias, "run", lambda text, name, folder: ("", 1.0))
    with pytest.raises(RawFileError, match="no such raw file"):
        ring_bias.point(env, "top", 0, "vhi", 2.0e9, 400e6)
