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
from dataclasses import dataclass, field
from pathlib import Path

from model import rawfile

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

# The loop bench's chain of decks is the longest of signoff's run, and every
# other bench ends long before it. A process with RAICLK_NGSPICE_POOL=lead
# (the loop bench sets it) takes its slots from a pool of its own, two a loop
# corner for the fit's two threads, and its decks run at the usual niceness;
# every other deck waits for one of the machine's slots and runs at a
# niceness of 10, so that it takes only the cores that the loop leaves.
POOL_VARIABLE = "RAICLK_NGSPICE_POOL"
LEAD_POOL     = "lead"
LEAD_SLOTS    = 6
BEHIND        = 10


def pool():
    """Slot folder, slot count and niceness of this process's decks."""
    if os.environ.get(POOL_VARIABLE) == LEAD_POOL:
        return SLOTS.with_name(SLOTS.name + "-lead"), LEAD_SLOTS, 0
    return SLOTS, CORES, BEHIND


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
    """One of the ngspice slots of this process's pool (one a core, or the
    loop bench's own), held while a deck runs.

    signoff runs the benches side by side and some benches run decks in
    threads, so without a limit more decks than cores share the machine, and
    together they run about a third slower than one a core. A run that has to
    wait says so once on standard error, with the processes that hold the slots.
    """
    folder = Path(folder or pool()[0])
    folder.mkdir(parents=True, exist_ok=True)
    count = count or pool()[1]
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


# ------------------------------------------------------------------------------
# stop time
# ------------------------------------------------------------------------------
ANALYSES   = ("tran", "op", "dc", "ac", "noise", "tf", "sens", "pz", "disto", "sp")
LOOPS      = ("if", "while", "repeat", "dowhile", "foreach", "label", "goto", "else", "end")
PLOTTING   = ("setplot", "load", "linearize", "source")
REACHED    = 0.999
SUFFIXES   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
              "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$",
                        re.IGNORECASE)
PROBE      = re.compile(r"^stop probe (\d+) (\S+)\s*$")
PROBE_TIME = re.compile(r"^time\[length\(time\)-1\]\s*=\s*([-+0-9.eE]+)\s*$")


def spice_number(text):
    """A SPICE number with its scale suffix; None for a parameter or an expression."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Plan:
    """What a deck runs: its analyses in order, each transient's stop, and its raw files."""
    analyses: list = field(default_factory=list)
    stops: list = field(default_factory=list)
    writes: dict = field(default_factory=dict)
    text: str = ""


def _stop(words, line):
    if len(words) < 3:
        raise SimulationError(f"transient without a stop time: {line.strip()!r}")
    stop = spice_number(words[2])
    if stop is None or stop <= 0:
        raise SimulationError(f"transient stop time is not a number: {line.strip()!r}")
    return stop


def _probe(index):
    # Plot name and last time point of the plot that the transient made
    return [f'echo "stop probe {index} $curplot"', "print time[length(time)-1]"]


def plan(deck_text):
    """The deck's analyses and raw files, and the deck with a probe after each transient.

    A transient must run from a .control block, so that its end can be read
    back, and the block may hold no loops, branches or plot changes, so that
    each raw file can be matched to the analysis that filled it.
    """
    lines = deck_text.splitlines()
    cards, control, inside = [], [], False
    for number, line in enumerate(lines):
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            control.append(number)
        elif word.startswith(".") and word[1:] in ANALYSES:
            cards.append((word[1:], line))

    found = Plan()
    if not control:
        if any(kind == "tran" for kind, _ in cards):
            raise SimulationError("the deck runs a transient outside a .control block, "
                                  "where its end can't be read")
        found.analyses = [kind for kind, _ in cards]
        found.text = deck_text
        if not found.analyses:
            raise SimulationError("the deck states no analysis")
        return found

    current, stop, append = None, None, False
    inserts = {}
    for number in control:
        words = lines[number].split()
        if not words or words[0].startswith(("*", "#")):
            continue
        command = words[0].lower()
        if command in ("quit", "exit"):
            break
        if command in LOOPS or (command in PLOTTING and len(words) > 1):
            raise SimulationError(f"the stop check can't follow {command!r} in a .control block")
        if command == "set" and len(words) > 1 and words[1].lower() == "appendwrite":
            append = True
        elif command == "unset" and len(words) > 1 and words[1].lower() == "appendwrite":
            append = False
        elif command == "write":
            if len(words) < 2:
                raise SimulationError("write without a file name")
            if current is None:
                raise SimulationError(f"{words[1]} is written before any analysis")
            written = found.writes.setdefault(words[1], [])
            if not append:
                written.clear()
            written.append((current, stop))
        elif command == "run" or command in ANALYSES:
            if command == "run":
                if len(cards) != 1:
                    raise SimulationError(f"run needs exactly one analysis card, the deck holds "
                                          f"{len(cards)}")
                current, card = cards[0]
                words = card.split()
            else:
                current, card = command, lines[number]
            stop = _stop(words, card) if current == "tran" else None
            found.analyses.append(current)
            if current == "tran":
                found.stops.append(stop)
                inserts[number] = _probe(len(found.stops))

    if not found.analyses:
        raise SimulationError("the deck states no analysis")
    text = []
    for number, line in enumerate(lines):
        text.append(line)
        text += inserts.get(number, [])
    found.text = "\n".join(text) + "\n"
    return found


def probes(log):
    """Plot name and last time point of each transient probe, by probe number."""
    found = {}
    lines = log.splitlines()
    for number, line in enumerate(lines):
        match = PROBE.match(line)
        if not match:
            continue
        value = PROBE_TIME.match(lines[number + 1]) if number + 1 < len(lines) else None
        found[int(match.group(1))] = (match.group(2), float(value.group(1)) if value else None)
    return found


def check_stop(found, log, folder):
    """Lines that state each transient's end and each raw file's; fail short of a stop.

    The log's probes and the raw files are both read, so that neither a
    transient that ngspice ended early without an error nor a raw file cut
    short passes.
    """
    folder = Path(folder)
    stated, faults = [], []
    if not found.stops:
        stated.append(f"stop check: no transient ({', '.join(found.analyses)}), no stop time")

    ends = probes(log)
    plots = set()
    for index, stop in enumerate(found.stops, 1):
        plot, end = ends.get(index, (None, None))
        if end is None:
            faults.append(f"transient {index} printed no end (stop {stop:.6g} s)")
            continue
        if plot in plots:
            faults.append(f"transient {index} made no plot of its own ({plot} again)")
        plots.add(plot)
        stated.append(f"stop check: transient {index} ({plot}) ends at {end:.6g} s of {stop:.6g} s")
        if end < REACHED * stop:
            faults.append(f"transient {index} ends at {end:.6g} s, short of its stop {stop:.6g} s")

    for name, expected in found.writes.items():
        path = folder / name
        try:
            read = rawfile.read(path)
        except rawfile.RawFileError as error:
            faults.append(str(error))
            continue
        if len(read) != len(expected):
            faults.append(f"{name} holds {len(read)} plots, {len(expected)} written")
            continue
        for index, (plot, (kind, stop)) in enumerate(zip(read, expected)):
            if kind != "tran":
                continue
            if plot.name != "Transient Analysis":
                faults.append(f"{name} plot {index} is {plot.name!r}, a transient was written")
                continue
            end = float(plot.time[-1])
            stated.append(f"stop check: {name} plot {index} ends at {end:.6g} s of {stop:.6g} s")
            if end < REACHED * stop:
                faults.append(f"{name} plot {index} ends at {end:.6g} s, short of its stop "
                              f"{stop:.6g} s")
    if found.stops and not any(kind == "tran" for written in found.writes.values()
                               for kind, _ in written):
        stated.append("stop check: the deck writes no transient raw file")
    if faults:
        raise SimulationError("; ".join(faults))
    return stated


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
def run(deck_text, name, folder, timeout=3600):
    """Run one deck in batch mode; return its log text and CPU seconds.

    The CPU time is that of this ngspice alone, read from its own exit status,
    so that runs in other threads are not counted. Every raw file that the deck
    writes is removed first, so that a file left by an earlier run is never read
    as this one's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    found = plan(deck_text)
    for written in found.writes:
        (folder / written).unlink(missing_ok=True)
    deck.write_text(found.text)
    spiceinit(folder)

    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    errors = folder / f"{name}.stderr"
    niceness = pool()[2]
    command = ["nice", "-n", str(niceness)] if niceness else []
    with slot(deck=deck), open(log, "w") as output, open(errors, "w") as error_output:
        process = subprocess.Popen([*command, "ngspice", "-b", deck.name], cwd=folder,
                                   stdout=output, stderr=error_output)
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

    try:
        stated = check_stop(found, text, folder)
    except SimulationError as error:
        with open(log, "a") as output:
            output.write(f"\nstop check failed: {error}\n")
        raise SimulationError(f"{deck}: {error}, see {log}") from None
    text += "\n" + "\n".join(stated) + "\n"
    log.write_text(text)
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


# ------------------------------------------------------------------------------
# one deck from the command line
# ------------------------------------------------------------------------------
def main(arguments):
    """Run DECK in its own folder as NAME_run, so that the deck itself is kept."""
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m model.ngspice DECK.spice")
    deck = Path(arguments[0]).resolve()
    if not deck.is_file():
        raise SystemExit(f"no deck {deck}")
    try:
        text, cpu = run(deck.read_text(), f"{deck.stem}_run", deck.parent)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    print(text)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
