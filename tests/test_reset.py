# ------------------------------------------------------------------------------
# test_reset.py  reset test runner and its parser
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from sim import reset
from sim.reset import ResetError

CASES = Path(__file__).resolve().parent / "cases"


def fake_tool(folder, name, script):
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)


# ==============================================================================
# Parser
# ==============================================================================
def test_parse_pass():
    figures = reset.parse((CASES / "reset_pass.log").read_text())
    assert figures == {"unknown_outputs": 0, "reset_cycles": 16}
    assert reset.verdict(figures) == []


def test_parse_unknown_fails():
    figures = reset.parse((CASES / "reset_unknown.log").read_text())
    assert figures["unknown_outputs"] == 3
    assert reset.verdict(figures)


def test_no_reset_fails():
    assert reset.verdict({"unknown_outputs": 0, "reset_cycles": 0})


@pytest.mark.parametrize("name", ["reset_garbled.log", "reset_truncated.log"])
def test_bad_output_fails(name):
    with pytest.raises(ResetError):
        reset.parse((CASES / name).read_text())


def test_missing_line_fails():
    text = (CASES / "reset_pass.log").read_text().replace("reset_cycles = 16\n", "")
    with pytest.raises(ResetError, match="reset_cycles"):
        reset.parse(text)


def test_empty_output_fails():
    with pytest.raises(ResetError):
        reset.parse("")


def test_repeated_line_fails():
    text = (CASES / "reset_pass.log").read_text() + "unknown_outputs = 0\n"
    with pytest.raises(ResetError):
        reset.parse(text)


# ==============================================================================
# Runner
# ==============================================================================
def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResetError, match="iverilog"):
        reset.run(build=tmp_path / "build")
    assert reset.main(["--build", str(tmp_path / "build")]) == 1


def test_failed_build_fails(tmp_path, monkeypatch):
    fake_tool(tmp_path, "iverilog", "echo 'syntax error' >&2\nexit 1\n")
    fake_tool(tmp_path, "vvp", "exit 0\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResetError, match="build failed"):
        reset.run(build=tmp_path / "build")


def test_silent_simulator_fails(tmp_path, monkeypatch):
    script = 'while [ "$1" != "-o" ]; do shift; done\n: > "$2"\n'
    fake_tool(tmp_path, "iverilog", script)
    fake_tool(tmp_path, "vvp", "echo 'VCD info: nothing'\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResetError, match="no unknown_outputs"):
        reset.run(build=tmp_path / "build")


def test_missing_source_fails(tmp_path):
    files = tmp_path / "files.f"
    files.write_text("rtl/raiclk_ctrl.sv\nrtl/no_such_block.sv\n")
    with pytest.raises(ResetError, match="no_such_block"):
        reset.sources(files)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")
def test_real_run(tmp_path):
    figures = reset.run(build=tmp_path / "build")
    assert figures == {"unknown_outputs": 0, "reset_cycles": 16}
