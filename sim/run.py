# ------------------------------------------------------------------------------
# run.py  build the control logic and run its co-simulation cases
# ------------------------------------------------------------------------------
import argparse
import json
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from xml.etree import ElementTree

from sim.measure import ResultError, read_records

ROOT    = Path(__file__).resolve().parent.parent
BUILD   = ROOT / "build" / "sim"
TOP     = "raiclk_ctrl"
MODULE  = "sim.test_ctrl"

# cocotb's runner hands the caller's sys.path to the simulator as PYTHONPATH
# and drops any PYTHONPATH given to it, so the project must be on sys.path as
# an absolute path for the simulator to import sim and model.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# Cases in the order of the summary. The plant has no bearing on the monitor
# sweep or the register map, so those two run once, on the first plant.
CASES = (
    "start_100mhz",
    "start_62mhz",
    "range_30mhz",
    "range_180mhz",
    "residual",
    "ref_stop",
    "no_count",
    "slip",
    "slip_before_lock",
    "slip_on_target",
    "div4_stop_track",
    "div4_stop_inject",
    "div4_stop_locked",
    "beat",
    "steady",
    "centre_once",
    "capture_up_high",
    "capture_up_low",
    "amp_offset_high",
    "amp_offset_low",
    "pdref_late",
    "pdref_early",
    "detector_offset_high",
    "detector_offset_low",
    "detector_stuck_high",
    "detector_stuck_low",
    "offset_6ps_high",
    "offset_6ps_low",
    "offset_25ps_high",
    "offset_25ps_low",
    "drift",
    "monitor_points",
    "monitor_sweep",
    "registers",
)
ONCE = ("monitor_sweep", "registers")

# Cases whose outcome rests on the fitted plant: the model bench runs them on
# its own fit at its corner, with the cold start.
PLANT_CASES = (
    "steady",
    "capture_up_high",
    "capture_up_low",
    "amp_offset_high",
    "amp_offset_low",
    "pdref_late",
    "pdref_early",
    "detector_stuck_high",
    "detector_stuck_low",
    "offset_6ps_high",
    "offset_6ps_low",
    "offset_25ps_high",
    "offset_25ps_low",
)
COLD_SEEDS = (1, 2, 3, 4)

# reference cycles a case runs, roughly, to share the cases among workers
WEIGHTS = {
    "centre_once": 150, "drift": 90, "monitor_sweep": 85, "steady": 50, "detector_offset_high": 55,
    "detector_offset_low": 55, "offset_6ps_high": 60, "offset_6ps_low": 60, "offset_25ps_high": 40,
    "offset_25ps_low": 40, "detector_stuck_high": 35, "detector_stuck_low": 35,
    "capture_up_high": 35, "capture_up_low": 35, "amp_offset_high": 40, "amp_offset_low": 40,
    "pdref_late": 35, "pdref_early": 35, "monitor_points": 25, "cold_start": 15,
}


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def sources():
    listing = ROOT / "rtl" / "files.f"
    if not listing.exists():
        raise RunError("rtl/files.f is missing")
    paths = [ROOT / line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.strip().startswith(("#", "//"))]
    missing = [str(path) for path in paths if not path.exists()]
    if not paths or missing:
        raise RunError(f"rtl/files.f lists no sources or missing ones: {missing}")
    return paths


def build(folder=BUILD, always=True):
    """Compile with Icarus; returns the runner, which the cases of this image then use."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"build_{threading.get_ident()}.log"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder, always=always,
                     timescale=("1ps", "1ps"), log_file=log)
    except (Exception, SystemExit) as error:
        detail = log.read_text()[-2000:] if log.exists() else ""
        raise RunError(f"Icarus build failed: {error}\n{detail}") from None
    if not (folder / "sim.vvp").exists():
        raise RunError("Icarus build wrote no sim.vvp")
    return runner


# ------------------------------------------------------------------------------
# One simulation
# ------------------------------------------------------------------------------
def failed_tests(xml):
    """Names of the cocotb tests that the results file marks failed or in error."""
    root = ElementTree.parse(xml).getroot()
    return {case.get("name") for case in root.iter("testcase")
            if case.find("failure") is not None or case.find("error") is not None}


def simulate(cases, corner, params, environment=None, folder=BUILD):
    """Run cocotb cases one after another in one vvp process and return their records.

    A case that leaves no record, because the simulator stopped before it
    ended or never started it, gets an error record of its own.
    """
    from cocotb_tools.runner import get_results

    cases = [cases] if isinstance(cases, str) else list(cases)
    job = folder / f"{cases[0]}_{corner}"
    job.mkdir(parents=True, exist_ok=True)
    records = job / "records.jsonl"
    records.unlink(missing_ok=True)
    xml = job / "results.xml"
    xml.unlink(missing_ok=True)

    env = {
        "RAICLK_CORNER": corner,
        "RAICLK_PARAMS": str(Path(params).resolve()),
        "RAICLK_RECORDS": str(records),
        "COCOTB_RANDOM_SEED": "1",
        "COCOTB_TRUST_INERTIAL_WRITES": "1",
    }
    env.update(environment or {})

    try:
        runner = build(folder, always=False)
        runner.test(test_module=MODULE, hdl_toplevel=TOP, testcase=cases, build_dir=folder,
                    test_dir=job, results_xml=str(xml), extra_env=env, log_file=job / "sim.log")
        crashed = None
    except (Exception, SystemExit) as error:
        crashed = f"simulator exited: {error}"

    try:
        found = read_records(records) if records.exists() else []
    except ResultError as error:
        found, crashed = [], crashed or str(error)

    try:
        get_results(xml)
        failed = failed_tests(xml)
    except Exception as error:
        failed, crashed = set(), crashed or f"no cocotb results: {error}"

    log = str(job / "sim.log")
    written = {record["case"] for record in found}
    for case in cases:
        if case not in written:
            found.append({"case": case, "corner": corner, "status": "error", "figures": {},
                          "reason": crashed or "the case wrote no result"})
    for record in found:
        record["log"] = log
        if crashed and record["status"] == "pass":
            record.update(status="error", reason=crashed)
        elif record["case"] in failed and record["status"] == "pass":
            record.update(status="fail", reason="cocotb reports the test failed")
    order = {case: index for index, case in enumerate(cases)}
    return sorted(found, key=lambda record: order.get(record["case"], len(order)))


def jobs(cases, corners):
    return [(case, corner) for case in cases
            for corner in (corners if case not in ONCE else corners[:1])]


def groups(order, workers):
    """The jobs of each corner shared among workers by their weight, heaviest first."""
    corners = list(dict.fromkeys(corner for _, corner in order))
    parts = max(1, -(-workers // len(corners)))
    shared = []
    for corner in corners:
        cases = sorted((case for case, at in order if at == corner),
                       key=lambda case: -WEIGHTS.get(case, 5))
        bins = [[] for _ in range(min(parts, len(cases)))]
        for case in cases:
            min(bins, key=lambda items: sum(WEIGHTS.get(item, 5) for item in items)).append(case)
        shared += [(tuple(items), corner) for items in bins]
    return sorted(shared, key=lambda item: -sum(WEIGHTS.get(case, 5) for case in item[0]))


def run_cases(cases, params, workers=2, folder=BUILD, environment=None):
    order = jobs(cases, list(params))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, items, corner, params[corner], environment, folder)
                   for items, corner in groups(order, workers)]
        found = {(record["case"], record["corner"]): record
                 for future in futures for record in future.result()}
    return order, [found[job] for job in order]


# ------------------------------------------------------------------------------
# Plant cases and cold start for the model bench
# ------------------------------------------------------------------------------
def plant_cases(params_path, corner, fref=100e6, seeds=COLD_SEEDS, workers=2):
    """The plant cases and the cold start on one fit; returns the case records
    and the cold start's record, whose lock_us holds None for a seed that did
    not lock and hold.

    Every call builds in its own folder, because the model bench may run at
    several corners at once. A simulation that cannot run raises RunError.
    """
    folder = BUILD / f"model_{os.getpid()}_{threading.get_ident()}"
    build(folder)
    environment = {"RAICLK_FREF": repr(float(fref)),
                   "RAICLK_SEEDS": ",".join(str(int(seed)) for seed in seeds)}
    _, records = run_cases(PLANT_CASES + ("cold_start",), {corner: params_path}, workers, folder,
                           environment)
    cold = [record for record in records if record["case"] == "cold_start"][0]
    if cold["status"] == "error" or len(cold["figures"].get("lock_us", [])) != len(seeds):
        raise RunError(f"cold start: {cold.get('reason') or 'no lock time for every seed'}")
    return [record for record in records if record["case"] != "cold_start"], cold


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
def table(records):
    lines = [f"{'case':<16} {'corner':<7} {'result':<6} figures"]
    for record in records:
        figures = " ".join(f"{name}={format_value(value)}" for name, value in record["figures"].items()
                           if not isinstance(value, (list, dict)))
        lines.append(f"{record['case']:<16} {record['corner']:<7} {record['status']:<6} {figures}")
        if record["status"] != "pass":
            lines.append(f"{'':<31} {record['reason']}")
    return "\n".join(lines)


def format_value(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def parse_params(text):
    """corner=path pairs; a relative path is taken from the working folder, else from the project."""
    params = {}
    for item in text.split(","):
        corner, _, path = item.partition("=")
        if not path:
            raise SystemExit(f"--params wants corner=path, got {item!r}")
        path = Path(path.strip())
        params[corner.strip()] = path if path.is_absolute() or path.exists() else ROOT / path
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sim.run")
    parser.add_argument("--case", action="append", choices=CASES, help="case to run (default: all)")
    parser.add_argument("--params", help="plant=path pairs of parameter files "
                                             "(default: the logic bench's design plants)")
    parser.add_argument("--out", default=str(BUILD / "results.json"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    if args.params:
        params = parse_params(args.params)
    else:
        from bench.logic import write_plants
        params = write_plants(BUILD)
    missing = [str(path) for path in params.values() if not path.exists()]
    if missing:
        print(f"parameter files missing: {missing}", file=sys.stderr)
        return 2

    started = time.time()
    try:
        build()
    except RunError as error:
        print(error, file=sys.stderr)
        return 2
    order, records = run_cases(args.case or list(CASES), params, args.jobs)
    elapsed = time.time() - started

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    results = {"jobs": order, "cases": records,
               "params": {corner: str(path) for corner, path in params.items()},
               "wall_s": round(elapsed, 1), "cpu_s": round(cpu, 1)}
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(results, indent=1) + "\n")

    print(table(records))
    errors = [record for record in records if record["status"] == "error"]
    failed = [record for record in records if record["status"] == "fail"]
    print(f"cases = {len(records)}  failures = {len(failed)}  errors = {len(errors)}  "
          f"wall = {elapsed:.0f} s  cpu = {cpu:.0f} s")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
