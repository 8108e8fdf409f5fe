# ------------------------------------------------------------------------------
# test_search_fault.py  planted band-search fault still applies to the RTL
# ------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "search_farther.patch"


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


def test_header_names_a_test_bug():
    header = PATCH.read_text().split("\n--- ", 1)[0]
    assert header.splitlines()[0].startswith("This is a deliberate test bug")


def test_patch_applies_cleanly(copy):
    assert shutil.which("patch"), "patch is not on PATH"
    text = PATCH.read_text()
    for arguments in (["--dry-run"], []):
        done = subprocess.run(["patch", "-p1", "--forward", *arguments], input=text,
                              cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    sequencer = (copy / "rtl" / "raiclk_sequencer.sv").read_text()
    assert "(neighbour_distance > kept_distance)" in sequencer


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")
def test_patched_copy_builds(copy, tmp_path):
    subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)], cwd=copy, check=True,
                   capture_output=True)
    files = [str(copy / line.strip()) for line in (copy / "rtl" / "files.f").read_text().splitlines()
             if line.strip()]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "patched.vvp"), *files],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
