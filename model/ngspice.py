# ------------------------------------------------------------------------------
# ngspice.py  running ngspice decks in a run folder
# ------------------------------------------------------------------------------
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from contextlib import contextmanager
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


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
SLOTS     = Path(tempfile.gettempdir()) / f"raiclk-ngspice-{os.getuid()}"
CORES     = len(os.sched_getaffinity(0))
WAIT      = 0.2


def holders(folder, count):
    """What the held slots name: the process and deck written by each holder."""
    found = []
    for index in range(count):
        try:
            text = (folder / f"slot{index}").read_text().strip()
        except OSError:
            continue
        if text:
            found.append(text)
    return found


@contextmanager
def slot(folder=None, count=None, deck=None):
    """One of the machine's ngspice slots, one a core, held while a deck runs.

    signoff runs the benches side by side and some benches run decks in
    threads, so without a limit more decks than cores share the machine, and
    together they run about a third slower than one a core. A run that has to
    wait says so once on standard error, with the processes that hold the slots.
    """
    folder = Path(folder or SLOTS)
    folder.mkdir(parents=True, exist_ok=True)
    count = count or CORES
    waiting = False
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            handle.truncate(0)
            handle.write(f"pid {os.getpid()} {deck or 'a deck'}\n")
            handle.flush()
            try:
                yield index
            finally:
                handle.truncate(0)
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        if not waiting:
            held = "; ".join(holders(folder, count)) or "holders unknown"
            print(f"ngspice: {deck or 'a deck'} waits for one of {count} slots in {folder}, "
                  f"held by {held}", file=sys.stderr, flush=True)
            waiting = True
        time.sleep(WAIT)


def spiceinit(folder):
    """The folder's .spiceinit, written once and whole.

    Runs in other threads may share the folder, and a file rewritten in place
    can be read empty by an ngspice that starts meanwhile.
    """
    path = folder / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(SPICEINIT)
    os.replace(temporary, path)


def run(deck_text, name, folder, timeout=3600):
    """Run one deck in batch mode; return its log text and CPU seconds.

    The CPU time is that of this ngspice alone, read from its own exit status,
    so that runs in other threads are not counted.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    spiceinit(folder)

    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    errors = folder / f"{name}.stderr"
    with slot(deck=deck), open(log, "w") as output, open(errors, "w") as error_output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=error_output)
        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    # one log as before: standard output, then standard error
    text = log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")
    log.write_text(text)
    errors.unlink()
    if expired.is_set():
        raise SimulationError(f"{deck}: no result in {timeout} s")
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {process.returncode}, see {log}")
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
