# ------------------------------------------------------------------------------
# ngspice.py  running ngspice decks in a run folder
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|device)", re.IGNORECASE),
    re.compile(r"^(?!\s*warning).*failed", re.IGNORECASE | re.MULTILINE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"non-existent node", re.IGNORECASE),
]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner, header and netlist of this run, from signoff or from make."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [key for key in needed if not os.environ.get(key)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    return {key: os.environ[key] for key in needed} | {
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


def run(deck_text, name, folder, timeout=3600):
    """Run one deck in batch mode; return its log text and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    begin = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: no result in {timeout} s") from None
    end = os.times()
    cpu = (end.children_user - begin.children_user) + (end.children_system - begin.children_system)

    text = result.stdout + "\n" + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    for pattern in ERROR_PATTERNS:
        match = pattern.search(text)
        if match:
            line = text[max(0, match.start() - 80):match.end() + 120].strip()
            raise SimulationError(f"{deck}: {line!r}, see {log}")
    return text, cpu


def figures(text):
    """Every 'name = number' line of a log, in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("measure gave no value: " + ", ".join(missing))
    return [found[name] for name in names]
