# ------------------------------------------------------------------------------
# benchrun.py  one block bench at one corner, outside signoff
# ------------------------------------------------------------------------------
"""Lay out a run folder as signoff does and run bench/BLOCK.py or bench/BLOCK.spice.

The folder gets header.spice (models, temperature and vdd of the corner) and
cells.spice (every built leaf cell), and the bench sees them through the same
SIGNOFF_* variables that signoff sets for a command bench. Its standard output
is kept in run.log.

A run works in a folder of its own beside build/bench/BLOCK/CORNER, which it
replaces only when the bench exits 0. A failed run is left in CORNER.failed,
and the last good run stays where it was.
"""
import argparse
import os
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from model.corner import CROSSINGS, corners, header

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# names
# ------------------------------------------------------------------------------
def configured_names():
    config = tomllib.loads((ROOT / "signoff" / "raiclk.toml").read_text())
    return [bench["name"] for bench in config.get("bench", [])]


def blocks():
    found = {path.stem for pattern in ("*.py", "*.spice") for path in (ROOT / "bench").glob(pattern)}
    return sorted(found | set(configured_names()))


def corner_names():
    return list(corners()) + list(CROSSINGS)


def check(block=None, corner_list=()):
    """Why these names can't run, or "" when they can."""
    faults = []
    if block is not None:
        if not block:
            faults.append("BLOCK is required (make bench BLOCK=NAME)")
        elif block not in blocks():
            faults.append(f"no bench for block {block!r}")
        if faults:
            faults[-1] += "; blocks: " + " ".join(blocks())
    unknown = [name for name in corner_list if name not in corner_names()]
    if not corner_list or unknown:
        said = ", ".join(repr(name) for name in unknown) or "none given"
        faults.append(f"unknown corner {said}; corners: " + " ".join(corner_names()))
    return ". ".join(faults)


# ------------------------------------------------------------------------------
# run folder
# ------------------------------------------------------------------------------
def final_folder(block, corner):
    return ROOT / "build" / "bench" / block / corner


def prepare(block, corner, seed=1):
    final = final_folder(block, corner)
    folder = final.with_name(f"{corner}.run{os.getpid()}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    text, entry = header(corner, seed)
    (folder / "header.spice").write_text(text)

    cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not cells:
        shutil.rmtree(folder)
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


def finish(folder, final, passed):
    """Move a finished run to its place; return where it went."""
    failed = final.with_name(final.name + ".failed")
    if not passed:
        if failed.exists():
            shutil.rmtree(failed)
        folder.rename(failed)
        return failed

    # The good run is moved aside, not deleted, until the new one is in place.
    previous = final.with_name(f"{final.name}.old{os.getpid()}")
    if final.exists():
        final.rename(previous)
    folder.rename(final)
    for stale in (previous, failed):
        if stale.exists():
            shutil.rmtree(stale)
    return final


# ------------------------------------------------------------------------------
# bench command
# ------------------------------------------------------------------------------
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


def command_for(block, folder):
    script = ROOT / "bench" / f"{block}.py"
    deck = ROOT / "bench" / f"{block}.spice"
    if not script.is_file() and not deck.is_file():
        command = configured(block)
        if command is None:
            raise SystemExit(f"no bench for block {block!r} in bench/ or signoff/raiclk.toml")
        return command, ROOT
    if script.is_file():
        return [sys.executable, str(script)], ROOT

    # A deck goes through the deck runner, which checks its stop time.
    text = deck.read_text()
    text = text.replace("$SIGNOFF_HEADER", str(folder / "header.spice"))
    text = text.replace("$SIGNOFF_NETLIST", str(folder / "cells.spice"))
    text = text.replace("$ROOT", str(ROOT))
    (folder / deck.name).write_text(text)
    return [sys.executable, "-m", "model.ngspice", deck.name], folder


def run(command, cwd, env, log):
    """Run the bench with its standard output copied to log; return its exit code."""
    with open(log, "w") as copy:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE, text=True,
                                   bufsize=1)
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            copy.write(line)
        return process.wait()


def main(block, corner):
    fault = check(block, [corner])
    if fault:
        raise SystemExit(fault)
    final = final_folder(block, corner)
    folder, env = prepare(block, corner)
    code = 1
    try:
        command, cwd = command_for(block, folder)
        code = run(command, cwd, env, folder / "run.log")
    finally:
        place = finish(folder, final, code == 0)
        if code != 0:
            print(f"{block} at {corner} failed; its run is in {place.relative_to(ROOT)}, "
                  "and the last good run is kept", file=sys.stderr)
    return code


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.benchrun")
    parser.add_argument("--check", action="store_true",
                        help="only check the names, and print ok when they are good")
    parser.add_argument("--block")
    parser.add_argument("--corner", action="append", default=[],
                        help="corner names, with spaces between them")
    parser.add_argument("names", nargs="*", metavar="BLOCK CORNER")
    return parser.parse_args(argv)


if __name__ == "__main__":
    options = arguments(sys.argv[1:])
    if options.check:
        corner_list = [name for words in options.corner for name in words.split()]
        fault = check(options.block, corner_list)
        print(fault or "ok")
        sys.exit(1 if fault else 0)
    if len(options.names) != 2:
        raise SystemExit("usage: python3 -m model.benchrun BLOCK CORNER")
    sys.exit(main(*options.names))
