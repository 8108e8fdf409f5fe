#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reset.py  reset test of raiclk_ctrl under Icarus
# ------------------------------------------------------------------------------
"""Build sim/reset_tb.sv with the files of rtl/files.f, run it and read its figures.

Exits 1 when a tool is missing, the build or the run fails, a figure line is
absent or unparsable, an output was seen unknown, or no reset cycle was held.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ROOT / "rtl" / "files.f"
BENCH = ROOT / "sim" / "reset_tb.sv"
BUILD = ROOT / "build" / "reset"
FIGURES = ("unknown_outputs", "reset_cycles")

# The bench ends by cycle count; this only stops a hung simulator.
RUN_LIMIT_S = 600


class ResetError(Exception):
    pass


def parse(text):
    figures = {}
    for name in FIGURES:
        lines = [line for line in text.splitlines() if line.strip().startswith(name)]
        if not lines:
            raise ResetError(f"no {name} line in the simulator output")
        if len(lines) > 1:
            raise ResetError(f"{len(lines)} {name} lines in the simulator output")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise ResetError(f"unparsable line: {lines[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def verdict(figures):
    """Return the problems that fail the test (empty when it passes)."""
    problems = []
    if figures["unknown_outputs"] != 0:
        problems.append(f"{figures['unknown_outputs']} outputs seen unknown")
    if figures["reset_cycles"] == 0:
        problems.append("rst_n was never held low")
    return problems


def sources(files):
    if not files.is_file():
        raise ResetError(f"no file list {files}")
    paths = [ROOT / line.strip() for line in files.read_text().splitlines() if line.strip()]
    if not paths:
        raise ResetError(f"file list {files} is empty")
    for path in paths:
        if not path.is_file():
            raise ResetError(f"{files} names {path}, which does not exist")
    return paths


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetError(f"{name} is not on PATH")
    return path


def call(command):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ResetError(f"{Path(command[0]).name} still running after {RUN_LIMIT_S} s") from None


def run(files=FILES, bench=BENCH, build=BUILD):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    paths = sources(files)
    if not bench.is_file():
        raise ResetError(f"no bench {bench}")

    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset_tb.vvp"
    image.unlink(missing_ok=True)

    compiled = call([iverilog, "-g2012", "-o", str(image), *map(str, paths), str(bench)])
    if compiled.returncode != 0 or not image.is_file():
        raise ResetError(f"build failed (exit {compiled.returncode}):\n{compiled.stdout}{compiled.stderr}")

    simulated = call([vvp, "-n", str(image)])
    (build / "reset.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetError(f"vvp failed (exit {simulated.returncode}):\n{simulated.stdout}{simulated.stderr}")
    return parse(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--files", type=Path, default=FILES)
    parser.add_argument("--bench", type=Path, default=BENCH)
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args(argv)

    try:
        figures = run(args.files, args.bench, args.build)
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    problems = verdict(figures)
    for problem in problems:
        print(f"reset: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
