# ------------------------------------------------------------------------------
# test_layout.py  LVS schematic that make layout writes
# ------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LVS = ROOT / "build" / "layout" / "ring_lvs.spice"


def lvs_schematic():
    subprocess.run(["make", "-s", "build/layout/ring_lvs.spice"], cwd=ROOT, check=True)
    return LVS.read_text()


def instances(text):
    return [line.split()[0].lower() for line in text.splitlines() if re.match(r"[xX]\w+\s", line)]


def test_wire_loads_are_left_out():
    text = lvs_schematic()
    assert not re.search(r"(?im)^c\w*\s", text)
    assert "estimated wire loads" not in text


def test_every_ring_instance_is_kept():
    text = lvs_schematic()
    ring = text.split(".ends ring")[0]
    source = (ROOT / "spice" / "ring.spice").read_text()
    assert instances(ring) == instances(source)
    assert len(instances(ring)) == 12


def test_leaf_cells_follow_the_ring():
    text = lvs_schematic()
    for cell in ("ring", "ring_stage", "band_bank", "inj_switch"):
        assert re.search(rf"(?im)^\.subckt {cell}\s", text), cell
