# ------------------------------------------------------------------------------
# test_ngspice.py  deck runner and corner header
# ------------------------------------------------------------------------------
import fcntl
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

from model import corner, ngspice

RC = """rc step
v1 in 0 pulse(0 1 0 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.tran 10p 3n
.control
run
meas tran vtau find v(out) at=1n
.endc
.end
"""


def test_run_reads_measure(tmp_path):
    text, cpu = ngspice.run(RC, "rc", tmp_path)
    found = ngspice.figures(text)
    assert found["vtau"] == pytest.approx(1 - 0.36788, abs=2e-3)
    assert cpu >= 0


def test_failed_measure_raises(tmp_path):
    deck = RC.replace("at=1n", "at=9n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, "rc", tmp_path)


def test_unknown_subcircuit_raises(tmp_path):
    deck = RC.replace("r1 in out 1k", "x1 in out nosuchcell")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, "rc", tmp_path)


def test_initial_condition_on_missing_node_raises(tmp_path):
    deck = RC.replace(".tran", ".ic v(nowhere)=1\n.tran")
    with pytest.raises(ngspice.SimulationError, match="non-existent"):
        ngspice.run(deck, "rc", tmp_path)


def test_gmin_warning_alone_passes():
    pattern = [p for p in ngspice.ERROR_PATTERNS if "failed" in p.pattern][0]
    assert not pattern.search("Warning: Dynamic gmin stepping failed\nNote: completed")
    assert pattern.search("meas tran vtau failed!")


def test_require_names_missing_figure():
    with pytest.raises(ngspice.SimulationError, match="fmax"):
        ngspice.require({"fmin": 1.0}, "fmin", "fmax")


def test_header_follows_corner_table():
    text, entry = corner.header("ss")
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text
    text, entry = corner.header("ff")
    assert "parameters_res_low.spice" in text and ".temp -40" in text


def test_header_unknown_corner_fails():
    with pytest.raises(KeyError, match="nokit"):
        corner.header("nokit")


def test_header_reads_crossing():
    text, entry = corner.header("fast_hot_low")
    assert "parameters_fet_ff.spice" in text
    assert "res_low__cap_low.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text
    assert entry["process"] == "ff"


# ------------------------------------------------------------------------------
# runs in threads
# ------------------------------------------------------------------------------
def test_runs_in_one_folder_side_by_side(tmp_path):
    long_deck = RC.replace(".tran 10p 3n", ".tran 1p 0.5u")
    with ThreadPoolExecutor(max_workers=2) as pool:
        heavy = pool.submit(ngspice.run, long_deck, "heavy", tmp_path)
        light = pool.submit(ngspice.run, RC, "light", tmp_path)
        (heavy_text, heavy_cpu), (light_text, light_cpu) = heavy.result(), light.result()
    assert ngspice.figures(light_text)["vtau"] == pytest.approx(1 - 0.36788, abs=2e-3)
    assert ngspice.figures(heavy_text)["vtau"] == pytest.approx(1 - 0.36788, abs=2e-3)
    assert (tmp_path / ".spiceinit").read_text() == ngspice.SPICEINIT
    assert light_cpu < heavy_cpu / 2


def test_run_past_its_time_fails(tmp_path):
    long_deck = RC.replace(".tran 10p 3n", ".tran 1p 1")
    with pytest.raises(ngspice.SimulationError, match="no result in 1 s"):
        ngspice.run(long_deck, "slow", tmp_path, timeout=1)


# ------------------------------------------------------------------------------
# machine slots
# ------------------------------------------------------------------------------
def test_slot_waits_while_every_slot_is_held(tmp_path):
    held, entered, release = threading.Event(), threading.Event(), threading.Event()

    def first():
        with ngspice.slot(tmp_path, count=1):
            held.set()
            release.wait()

    def second():
        held.wait()
        with ngspice.slot(tmp_path, count=1):
            entered.set()

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    held.wait()
    assert not entered.wait(1.0)
    release.set()
    for thread in threads:
        thread.join(10)
    assert entered.is_set()


def test_slots_hand_out_distinct_indices(tmp_path):
    with ngspice.slot(tmp_path, count=3) as first, ngspice.slot(tmp_path, count=3) as second:
        assert first != second
    with ngspice.slot(tmp_path, count=3) as again:
        assert again == 0


def test_slot_is_freed_after_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(ngspice, "CORES", 1)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC.replace("at=1n", "at=9n"), "rc", tmp_path)
    with open(tmp_path / "slots" / "slot0", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)


def test_loop_decks_take_their_own_pool_and_the_others_run_behind(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(ngspice, "CORES", 3)
    monkeypatch.delenv(ngspice.POOL_VARIABLE, raising=False)
    assert ngspice.pool() == (tmp_path / "slots", 3, 10)
    monkeypatch.setenv(ngspice.POOL_VARIABLE, ngspice.LEAD_POOL)
    assert ngspice.pool() == (tmp_path / "slots-lead", ngspice.LEAD_SLOTS, 0)
    monkeypatch.setenv(ngspice.POOL_VARIABLE, "other")
    assert ngspice.pool()[0] == tmp_path / "slots"


def test_a_held_machine_slot_does_not_stop_a_loop_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(ngspice, "CORES", 1)
    monkeypatch.delenv(ngspice.POOL_VARIABLE, raising=False)
    with ngspice.slot():
        monkeypatch.setenv(ngspice.POOL_VARIABLE, ngspice.LEAD_POOL)
        found = {}
        thread = threading.Thread(target=lambda: found.update(
            result=ngspice.run(RC, "rc", tmp_path / "lead")))
        thread.start()
        thread.join(60)
        assert "result" in found


def test_decks_behind_the_loop_run_at_a_niceness_of_ten(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "SLOTS", tmp_path / "slots")
    monkeypatch.delenv(ngspice.POOL_VARIABLE, raising=False)
    started = []
    real = ngspice.subprocess.Popen

    def record(argv, **options):
        started.append(list(argv))
        return real(argv, **options)

    monkeypatch.setattr(ngspice.subprocess, "Popen", record)
    ngspice.run(RC, "rc", tmp_path / "behind")
    monkeypatch.setenv(ngspice.POOL_VARIABLE, ngspice.LEAD_POOL)
    ngspice.run(RC, "rc", tmp_path / "lead")
    assert started[0][:4] == ["nice", "-n", "10", "ngspice"]
    assert started[1][0] == "ngspice"
