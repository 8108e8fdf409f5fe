# ------------------------------------------------------------------------------
# test_setup.py  kit, netlist, bench folder, slot and datasheet checks
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from model import benchrun, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402


def make(*words, cwd=ROOT, env=None):
    return subprocess.run(["make", "--no-print-directory", *words], cwd=cwd, env=env or dict(os.environ),
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def project(tmp_path):
    """A copy of the sources that make needs, with no build folder."""
    copy = tmp_path / "project"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    for folder in ("cells", "model", "bench", "signoff", "spice"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


# ------------------------------------------------------------------------------
# kit and netlists
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kit", ["made-up", "empty", "unset"])
def test_make_stops_without_kit(project, tmp_path, kit):
    env = dict(os.environ)
    if kit == "made-up":
        env["PDK_ROOT"] = str(tmp_path / "nokit")
    elif kit == "empty":
        env["PDK_ROOT"] = ""
    else:
        env.pop("PDK_ROOT", None)
    result = make("netlist", cwd=project, env=env)
    assert result.returncode != 0
    assert "no SKY130 kit at PDK_ROOT/sky130A" in result.stderr
    assert not (project / "build").exists()


def test_missing_symbol_leaves_no_netlist(project):
    text = (project / "cells" / "inj_switch.sch").read_text()
    assert "sky130_fd_pr/nfet_01v8_lvt.sym" in text
    (project / "cells" / "nokit_switch.sch").write_text(
        text.replace("sky130_fd_pr/nfet_01v8_lvt.sym", "sky130_fd_pr/nfet_nokit.sym"))

    result = make("build/cells/nokit_switch.spice", cwd=project)
    assert result.returncode != 0
    assert "missing symbol or device" in result.stdout + result.stderr
    assert not (project / "build" / "cells" / "nokit_switch.spice").exists()

    # the same rule passes the cell as drawn
    result = make("build/cells/inj_switch.spice", cwd=project)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sky130_fd_pr__nfet_01v8_lvt" in (project / "build" / "cells" / "inj_switch.spice").read_text()


# ------------------------------------------------------------------------------
# bench run folders
# ------------------------------------------------------------------------------
BENCH = """import os, sys
from pathlib import Path
folder = Path(os.environ["SIGNOFF_DIR"])
(folder / "marker").write_text(sys.argv[0] + " " + os.environ["RUN_NAME"])
(folder / "seen").write_text(" ".join(os.environ[key] for key in
    ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS")))
print("value = 1")
sys.exit(int(os.environ["RUN_EXIT"]))
"""


@pytest.fixture
def bench_root(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "bench").mkdir(parents=True)
    (root / "bench" / "nokit_bench.py").write_text(BENCH)
    (root / "build" / "cells").mkdir(parents=True)
    (root / "build" / "cells" / "leaf.spice").write_text(".subckt leaf a\n.ends\n")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    monkeypatch.setattr(benchrun, "ROOT", root)
    return root


def bench_run(monkeypatch, name, code):
    monkeypatch.setenv("RUN_NAME", name)
    monkeypatch.setenv("RUN_EXIT", str(code))
    return benchrun.main("nokit_bench", "ss")


def test_failed_bench_keeps_last_good_run(bench_root, monkeypatch):
    final = bench_root / "build" / "bench" / "nokit_bench" / "ss"
    failed = final.with_name("ss.failed")

    assert bench_run(monkeypatch, "first", 0) == 0
    assert (final / "marker").read_text().endswith("first")
    assert (final / "run.log").read_text() == "value = 1\n"
    seen_dir, header, netlist, corner, process = (final / "seen").read_text().split()
    assert seen_dir != str(final) and Path(seen_dir).parent == final.parent
    assert header == f"{seen_dir}/header.spice" and netlist == f"{seen_dir}/cells.spice"
    assert (corner, process) == ("ss", "ss")

    assert bench_run(monkeypatch, "second", 3) == 3
    assert (final / "marker").read_text().endswith("first")
    assert (failed / "marker").read_text().endswith("second")

    assert bench_run(monkeypatch, "third", 0) == 0
    assert (final / "marker").read_text().endswith("third")
    assert not failed.exists()
    assert sorted(path.name for path in final.parent.iterdir()) == ["ss"]


def test_bench_that_cannot_start_keeps_last_good_run(bench_root, monkeypatch):
    final = bench_root / "build" / "bench" / "nokit_bench" / "ss"
    assert bench_run(monkeypatch, "first", 0) == 0
    monkeypatch.setattr(benchrun, "command_for", lambda block, folder: (["nokit-no-such-program"], folder))
    with pytest.raises(FileNotFoundError):
        bench_run(monkeypatch, "second", 0)
    assert (final / "marker").read_text().endswith("first")
    assert final.with_name("ss.failed").is_dir()


# ------------------------------------------------------------------------------
# machine slots
# ------------------------------------------------------------------------------
def test_waiting_slot_names_deck_and_holder(tmp_path, capfd):
    held, release, entered = threading.Event(), threading.Event(), threading.Event()

    def holder():
        with ngspice.slot(tmp_path, count=1, deck="holder_deck.spice"):
            held.set()
            release.wait(10)

    def waiter():
        with ngspice.slot(tmp_path, count=1, deck="waiter_deck.spice"):
            entered.set()

    first = threading.Thread(target=holder)
    first.start()
    held.wait(10)
    second = threading.Thread(target=waiter)
    second.start()
    time.sleep(5 * ngspice.WAIT)
    release.set()
    first.join(10)
    second.join(10)
    assert entered.is_set()

    lines = [line for line in capfd.readouterr().err.splitlines() if "waits" in line]
    assert len(lines) == 1
    assert "waiter_deck.spice" in lines[0]
    assert f"pid {os.getpid()} holder_deck.spice" in lines[0]


def test_free_slot_is_silent(tmp_path, capfd):
    with ngspice.slot(tmp_path, count=1, deck="alone.spice"):
        pass
    with ngspice.slot(tmp_path, count=1, deck="alone.spice"):
        pass
    assert capfd.readouterr().err == ""


# ------------------------------------------------------------------------------
# bench and corner names
# ------------------------------------------------------------------------------
def test_bench_needs_block():
    result = make("bench")
    assert result.returncode != 0
    assert "BLOCK is required" in result.stderr
    assert re.search(r"blocks: .*\bgilbert\b.*\bprc\b.*\bring\b", result.stderr)


def test_bad_block_lists_blocks():
    result = make("bench", "BLOCK=nokit", "CORNER=tt")
    assert result.returncode != 0
    assert "no bench for block 'nokit'" in result.stderr
    assert re.search(r"blocks: .*\bloop\b.*\bmodel\b.*\bring\b", result.stderr)


@pytest.mark.parametrize("words", [("bench", "BLOCK=ring", "CORNER=nokit"),
                                   ("loop", "CORNER=nokit"),
                                   ("model", "CORNER=nokit"),
                                   ("lock500", "CORNER=nokit"),
                                   ("crossings", "BLOCK=ring", "CROSSINGS=slow_cold nokit")])
def test_bad_corner_lists_corners(words):
    result = make(*words)
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr
    assert "corners: tt ss ff slow_cold fast_hot_low ss_low_passives ff_high_passives" in result.stderr


def test_good_names_pass_the_check():
    assert benchrun.check("ring", ["ss"]) == ""
    assert benchrun.check("model", ["slow_cold", "ff_high_passives"]) == ""
    assert benchrun.check(None, ["tt"]) == ""
    assert "corners:" in benchrun.check("ring", [])


# ------------------------------------------------------------------------------
# datasheet
# ------------------------------------------------------------------------------
RUNS = [CASES / "raiclk", CASES / "bench"]


@pytest.fixture
def sheet(tmp_path):
    path = tmp_path / "datasheet.rst"
    shutil.copy(ROOT / "doc" / "datasheet.rst", path)
    return path


def outside(text):
    return re.sub(r"^\.\. datasheet\.py table: (\w+)\n.*?^\.\. datasheet\.py end\n", r"[\1]\n",
                  text, flags=re.MULTILINE | re.DOTALL)


def table_row(text, table, name):
    """The cells of a row of a generated simple table, split at the column rules."""
    start = text.index(f".. datasheet.py table: {table}\n")
    lines = text[start:text.index(".. datasheet.py end", start)].splitlines()
    rule = next(line for line in lines if line.startswith("==="))
    edges = [match.span() for match in re.finditer("=+", rule)]
    for line in lines:
        cells = [line[begin:end + 1].strip() for begin, end in edges[:-1]] + [line[edges[-1][0]:].strip()]
        if cells[0] == name:
            return [cell for cell in cells if cell]
    raise AssertionError(f"no row {name} in table {table}")


def test_datasheet_from_fixture(sheet, tmp_path):
    before = sheet.read_text()
    assert datasheet.main([*map(str, RUNS), "--datasheet", str(sheet), "--no-plots"]) == 0
    text = sheet.read_text()
    assert outside(text) == outside(before)

    assert table_row(text, "model", "bl_mhz") == ["bl_mhz", "1.065", "0.898", "1.221", "0.7 to 1.4"]
    assert table_row(text, "model", "kdc (1/s)") == ["kdc (1/s)", "1.15e8", "9.70e7", "1.32e8"]
    assert table_row(text, "model", "band, vref code") == ["band, vref code", "13, 29", "8, 32", "21, 30"]
    assert table_row(text, "model", "dj_pp_ps")[1:4] == ["17.1", "13.7", "1.0"]
    assert table_row(text, "loop", "band, vref code")[1:] == ["13, 33", "8, 39", "21, 21"]
    assert table_row(text, "loop", "lock500 band, vref code")[1:] == ["39, 27", "28, 35", "58, 29"]
    assert table_row(text, "step", "model_err_pct") == ["model_err_pct", "2.44", "9.65", "13.41", "20"]
    assert table_row(text, "loop", "lockcode_margin_ps")[1:] == ["231", "231", "231", "150"]
    assert table_row(text, "logic", "failures (41 cases)") == ["failures (41 cases)", "0", "0"]

    block = text[text.index(".. list-table:: Block figures"):]
    assert "   * - Divider input range (MHz)\n     - 100 to 3000\n     - 100 to 2600\n" \
           "     - 150 to 3000\n     - div8\n" in block
    assert "   * - Band and vctrl for 800 MHz\n     - 14, 0.946 V\n     - 8, 0.867 V\n" in block
    assert "     - +21.4\n     - +36.6\n     - +15.7\n     - pdref\n" in block

    notes = re.findall(r"^\.\. Written by doc/datasheet\.py .*$", text, re.MULTILINE)
    assert len(notes) == 5
    assert all(str(CASES) in note for note in notes)
    assert "signoff 1.6c, OPEN" in notes[1]

    # a second run changes nothing
    assert datasheet.main([*map(str, RUNS), "--datasheet", str(sheet), "--no-plots"]) == 0
    assert sheet.read_text() == text


def test_first_run_folder_wins(sheet, tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "bench" / "ring", runs / "ring")
    log = runs / "ring" / "ss" / "run.log"
    log.write_text(log.read_text().replace("fmin_mhz = 285.43", "fmin_mhz = 290.1"))
    assert datasheet.main([str(runs / "ring" / "ss"), *map(str, RUNS), "--datasheet", str(sheet),
                           "--no-plots"]) == 0
    text = sheet.read_text()
    assert "   * - Lowest band, vctrl at v_lo (MHz)\n     - 358\n     - 290\n     - 451\n" in text


@pytest.fixture
def broken(tmp_path):
    copy = tmp_path / "cases"
    shutil.copytree(CASES, copy)
    return copy


@pytest.mark.parametrize("damage", ["missing figure", "truncated log", "not a number", "no run"])
def test_datasheet_with_missing_figure_writes_nothing(sheet, broken, tmp_path, damage, capsys):
    log = broken / "raiclk" / "spec" / "loop" / "ff" / "command.log"
    text = log.read_text()
    if damage == "missing figure":
        log.write_text(text.replace("vctrl_err_pct", "vctrl_err_model_pct"))
    elif damage == "truncated log":
        log.write_text(text[:text.index("model_err_pct")])
    elif damage == "not a number":
        log.write_text(text.replace("13.413", "nan"))
    else:
        shutil.rmtree(log.parent)
    plots = tmp_path / "plots"
    before = sheet.read_text()
    runs = [str(broken / "raiclk"), str(broken / "bench")]
    assert datasheet.main([*runs, "--datasheet", str(sheet), "--plots", str(plots)]) == 1
    assert "loop" in capsys.readouterr().err
    assert sheet.read_text() == before
    assert not plots.exists() or not any(plots.iterdir())
    assert [path.name for path in sheet.parent.iterdir() if path.name.startswith("tmp")] == []


def test_make_datasheet_with_missing_folder_writes_nothing(tmp_path):
    before = (ROOT / "doc" / "datasheet.rst").read_bytes()
    plots = {path.name: path.stat().st_mtime_ns for path in (ROOT / "doc" / "plots").iterdir()}
    result = make("datasheet", f"RUNS={tmp_path / 'nokit'} {CASES / 'bench'}")
    assert result.returncode != 0
    assert f"run folder {tmp_path / 'nokit'} does not exist" in result.stderr
    assert (ROOT / "doc" / "datasheet.rst").read_bytes() == before
    assert {path.name: path.stat().st_mtime_ns for path in (ROOT / "doc" / "plots").iterdir()} == plots
