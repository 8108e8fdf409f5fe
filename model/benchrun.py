# ------------------------------------------------------------------------------
# benchrun.py  one block bench at one corner, outside signoff
# ------------------------------------------------------------------------------
"""Lay out a run folder as signoff does and run bench/BLOCK.py or bench/BLOCK.spice.

The folder gets header.spice (models, temperature and vdd of the corner) and
cells.spice (every built leaf cell), and the bench sees them through the same
SIGNOFF_* variables that signoff sets for a command bench.
"""
import os
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from model.corner import header

ROOT = Path(__file__).resolve().parent.parent


def prepare(block, corner, seed=1):
    folder = ROOT / "build" / "bench" / block / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    text, entry = header(corner, seed)
    (folder / "header.spice").write_text(text)

    cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not cells:
        raise SystemExit("no built cells in build/cells: run make netlist")
    netlist = [f"* leaf cells for bench {block}"]
    netlist += [path.read_text() for path in cells]
    (folder / "cells.spice").write_text("\n".join(netlist))

    env = dict(os.environ)
    env.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_PROCESS": entry["process"],
        "SIGNOFF_VDD": str(entry["vdd"]),
        "SIGNOFF_TEMP": str(entry["temp"]),
        "SIGNOFF_SEED": str(seed),
        "SIGNOFF_RES": entry.get("res", "typ"),
        "SIGNOFF_CAP": entry.get("cap", "typ"),
        "PYTHONPATH": str(ROOT),
    })
    return folder, env


def configured(block):
    """Command of a bench that signoff/raiclk.toml runs under another script's name."""
    config = tomllib.loads((ROOT / "signoff" / "raiclk.toml").read_text())
    for bench in config.get("bench", []):
        if bench.get("name") == block:
            words = shlex.split(bench["command"])
            if words[0].startswith("python"):
                words[0] = sys.executable
            return words
    return None


def main(block, corner):
    folder, env = prepare(block, corner)
    script = ROOT / "bench" / f"{block}.py"
    deck = ROOT / "bench" / f"{block}.spice"
    command = None if script.is_file() or deck.is_file() else configured(block)
    cwd = ROOT
    if command is None and script.is_file():
        command = [sys.executable, str(script)]
    elif command is None and deck.is_file():
        text = deck.read_text()
        text = text.replace("$SIGNOFF_HEADER", str(folder / "header.spice"))
        text = text.replace("$SIGNOFF_NETLIST", str(folder / "cells.spice"))
        text = text.replace("$ROOT", str(ROOT))
        (folder / deck.name).write_text(text)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        command = ["ngspice", "-b", deck.name]
        cwd = folder
    elif command is None:
        raise SystemExit(f"no bench for block {block!r} in bench/ or signoff/raiclk.toml")
    result = subprocess.run(command, cwd=cwd, env=env)
    return result.returncode


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m model.benchrun BLOCK CORNER")
    sys.exit(main(sys.argv[1], sys.argv[2]))
