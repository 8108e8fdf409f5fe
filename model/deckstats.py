# ------------------------------------------------------------------------------
# deckstats.py  time points and iterations of a bench's decks
# ------------------------------------------------------------------------------
"""Run every deck of a finished run folder again and print what ngspice spent.

usage: python -m model.deckstats FOLDER [DECK ...]

Each deck runs in a scratch folder with "rusage all" ahead of its .endc, so
the run folder is left as it was.
"""
import re
import shutil
import sys
import tempfile
from pathlib import Path

from model.ngspice import SimulationError, run

STATISTICS = {
    "iterations":   "Total iterations",
    "tran_iterations": "Transient iterations",
    "points":       "Transient timepoints",
    "accepted":     "Accepted timepoints",
    "rejected":     "Rejected timepoints",
    "analysis_s":   "Total analysis time (seconds)",
    "tran_s":       "Transient analysis time",
}
SHARED = ("header.spice", "cells.spice")
STOP = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def statistics(log):
    """ngspice's rusage figures from a log, by the keys of STATISTICS."""
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(rf"^{re.escape(label)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise SimulationError(f"ngspice printed {label!r} {len(values)} times, once expected")
        found[key] = float(values[0])
    return found


def instrumented(text, folder):
    """The deck with its includes from folder and rusage ahead of .endc."""
    if len(re.findall(r"^\.endc\s*$", text, re.MULTILINE)) != 1:
        raise SimulationError("the deck holds no single .endc")
    for name in SHARED:
        text = re.sub(rf"^(\.include\s+)\S*/{re.escape(name)}\s*$", rf"\g<1>{folder / name}",
                      text, flags=re.MULTILINE)
    return re.sub(r"^\.endc\s*$", "rusage all\n.endc", text, flags=re.MULTILINE)


def simulated(text):
    """Stop time of the deck's transient run, or 0 for a deck without one."""
    found = STOP.search(text)
    return float(found.group(1)) if found else 0.0


def measure(folder, names=None):
    """Statistics and CPU seconds of each deck of folder, by deck name."""
    folder = Path(folder)
    missing = [name for name in SHARED if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"{folder} holds no {', '.join(missing)}")
    decks = sorted(path for path in folder.glob("*.spice") if path.name not in SHARED)
    if names:
        decks = [folder / f"{name}.spice" for name in names]
    rows = {}
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        for name in SHARED:
            shutil.copy(folder / name, scratch / name)
        for deck in decks:
            text = deck.read_text()
            log, cpu = run(instrumented(text, scratch), deck.stem, scratch)
            rows[deck.stem] = statistics(log) | {"cpu_s": cpu, "stop_s": simulated(text)}
    return rows


def main(arguments):
    if not arguments:
        raise SystemExit("usage: python -m model.deckstats FOLDER [DECK ...]")
    rows = measure(arguments[0], arguments[1:])
    print(f"{'deck':28s} {'stop ns':>8s} {'points':>7s} {'rejected':>8s} {'it/point':>8s} "
          f"{'cpu s':>7s}")
    for name, row in rows.items():
        per_point = row["tran_iterations"] / row["points"] if row["points"] else 0.0
        print(f"{name:28s} {row['stop_s'] * 1e9:8.1f} {row['points']:7.0f} "
              f"{row['rejected']:8.0f} {per_point:8.2f} {row['cpu_s']:7.1f}")
    print(f"{'total':28s} {'':8s} {'':7s} {'':8s} {'':8s} "
          f"{sum(row['cpu_s'] for row in rows.values()):7.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
