# ------------------------------------------------------------------------------
# measure.py  monitor thresholds and co-simulation result files
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path

STATUSES = ("pass", "fail", "error")


class ResultError(Exception):
    pass


# ------------------------------------------------------------------------------
# Monitor thresholds
# ------------------------------------------------------------------------------
def set_threshold(runs):
    """Largest |error| in percent that any run leaves unflagged.

    Each run holds (error_pct, flagged) pairs in the order applied, with the
    error rising in magnitude from a cleared flag. A run is read up to its
    first flagged point, and it must both start unflagged and end flagged,
    or the sweep did not bracket the threshold.
    """
    if not runs:
        raise ResultError("no sweep runs")
    largest = -math.inf
    for number, run in enumerate(runs):
        magnitudes = [abs(error) for error, _ in run]
        if magnitudes != sorted(magnitudes):
            raise ResultError(f"run {number}: errors do not rise")
        flags = [bool(flagged) for _, flagged in run]
        if not flags or flags[0]:
            raise ResultError(f"run {number}: flagged at its first point")
        if True not in flags:
            raise ResultError(f"run {number}: never flagged")
        last = flags.index(True) - 1
        largest = max(largest, magnitudes[last])
    return largest


def clear_threshold(runs):
    """Smallest |error| in percent at which a raised flag stays raised in any run.

    Each run holds (error_pct, raised) pairs in the order applied, with the
    error falling in magnitude from a raised flag. A run is read up to its
    first cleared point, and it must start raised and end cleared.
    """
    if not runs:
        raise ResultError("no sweep runs")
    smallest = math.inf
    for number, run in enumerate(runs):
        magnitudes = [abs(error) for error, _ in run]
        if magnitudes != sorted(magnitudes, reverse=True):
            raise ResultError(f"run {number}: errors do not fall")
        raised = [bool(flag) for _, flag in run]
        if not raised or not raised[0]:
            raise ResultError(f"run {number}: cleared at its first point")
        if False not in raised:
            raise ResultError(f"run {number}: never cleared")
        last = raised.index(False) - 1
        smallest = min(smallest, magnitudes[last])
    return smallest


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------
SEARCH_TARGET = 256
SEARCH_DOUBT  = 1


def search_outcomes(frequency, fref):
    """Codes the band search may end on, from the ring frequency of each code.

    Every comparison of a count with 256, and the choice of the nearer of the
    last two codes, is given one count of doubt, because the logic's count is
    whole. Returns the set of acceptable codes and the code of exact comparisons.
    """
    def count(code):
        return frequency(code) / 4 * 128 / fref

    def finals(code):
        if code == 63:
            return {63}, 63
        near, far = abs(count(code) - SEARCH_TARGET), abs(count(code + 1) - SEARCH_TARGET)
        chosen = code if near <= far else code + 1
        return ({code, code + 1} if abs(near - far) <= SEARCH_DOUBT else {chosen}), chosen

    def walk(code, bit):
        if bit < 0:
            return finals(code)
        trial = code | (1 << bit)
        value = count(trial)
        exact = trial if value >= SEARCH_TARGET else code
        if value >= SEARCH_TARGET + SEARCH_DOUBT:
            options = {trial}
        elif value < SEARCH_TARGET - SEARCH_DOUBT:
            options = {code}
        else:
            options = {trial, code}
        codes = set()
        for option in options:
            found, _ = walk(option, bit - 1)
            codes |= found
        _, best = walk(exact, bit - 1)
        return codes, best

    return walk(0, 5)


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------
def read_records(path):
    """Records of a case file, one JSON object a line, each line complete."""
    path = Path(path)
    if not path.exists():
        raise ResultError(f"{path}: missing")
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise ResultError(f"{path}: truncated last line")
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ResultError(f"{path}:{number}: {error}") from None
        check_record(record, f"{path}:{number}")
        records.append(record)
    return records


def check_record(record, where):
    for key in ("case", "corner", "status", "figures"):
        if key not in record:
            raise ResultError(f"{where}: no {key}")
    if record["status"] not in STATUSES:
        raise ResultError(f"{where}: status {record['status']!r}")
    if record["status"] != "pass" and not record.get("reason"):
        raise ResultError(f"{where}: failure without a reason")
    if not isinstance(record["figures"], dict):
        raise ResultError(f"{where}: figures are not a table")


def read_results(path):
    """The results file of a whole run, checked against its own list of jobs."""
    path = Path(path)
    if not path.exists():
        raise ResultError(f"{path}: missing")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultError(f"{path}: {error}") from None
    for key in ("jobs", "cases"):
        if key not in results:
            raise ResultError(f"{path}: no {key}")
    if not results["jobs"]:
        raise ResultError(f"{path}: no jobs")

    for number, record in enumerate(results["cases"]):
        check_record(record, f"{path}: case {number}")
    ran = {(record["case"], record["corner"]) for record in results["cases"]}
    for case, corner in (tuple(job) for job in results["jobs"]):
        if (case, corner) not in ran:
            raise ResultError(f"{path}: no result for {case} at {corner}")
    return results


def failures(results):
    return [record for record in results["cases"] if record["status"] != "pass"]


def figure(results, case, name):
    """One figure of a case that runs at a single corner."""
    found = [record["figures"].get(name) for record in results["cases"] if record["case"] == case]
    if len(found) != 1 or found[0] is None:
        raise ResultError(f"{case}: {name} found {len(found)} times")
    return found[0]


def search_fail_reported(results, cases=("range_30mhz", "range_180mhz")):
    """1 when every out-of-range run reports search_fail, else 0."""
    records = [record for record in results["cases"] if record["case"] in cases]
    if {record["case"] for record in records} != set(cases):
        raise ResultError("out-of-range cases missing")
    return int(all(record["figures"].get("search_fail") == 1 for record in records))
