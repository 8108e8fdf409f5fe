# ------------------------------------------------------------------------------
# run.py  build the control logic and run its co-simulation cases
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sim.measure import ResultError, read_records

ROOT    = Path(__file__).resolve().parent.parent
BUILD   = ROOT / "build" / "sim"
TOP     = "raiclk_ctrl"
MODULE  = "sim.test_ctrl"
CORNERS = ("tt", "ss", "ff")

# cocotb's runner hands the caller's sys.path to the simulator as PYTHONPATH
# and drops any PYTHONPATH given to it, so the project must be on sys.path as
# an absolute path for the simulator to import sim and model.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# Cases in the order of the summary. The plant has no bearing on the monitor
# sweep or the register map, so those two run once, with the typical parameters.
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
    "drift",
    "monitor_points",
    "monitor_sweep",
    "registers",
)
ONCE = ("monitor_sweep", "registers")

# The longest cases start first, so that two workers finish together.
LONGEST = ("drift", "centre_once", "monitor_sweep", "monitor_points", "steady")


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
def simulate(case, corner, params, environment=None, folder=BUILD):
    """Run one cocotb case in its own vvp process and return its records."""
    from cocotb_tools.runner import get_results

    job = folder / f"{case}_{corner}"
    job.mkdir(parents=True, exist_ok=True)
    records = job / "records.jsonl"
    records.unlink(missing_ok=True)
    xml = job / "results.xml"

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
        runner.test(test_module=MODULE, hdl_toplevel=TOP, testcase=case, build_dir=folder,
                    test_dir=job, results_xml=str(xml), extra_env=env, log_file=job / "sim.log")
        crashed = None
    except (Exception, SystemExit) as error:
        crashed = f"simulator exited: {error}"

    try:
        found = read_records(records)
    except ResultError as error:
        found, crashed = [], crashed or str(error)
    if not found:
        return [{"case": case, "corner": corner, "status": "error", "figures": {},
                 "reason": crashed or "the case wrote no result", "log": str(job / "sim.log")}]

    try:
        tests, failed = get_results(xml)
    except Exception as error:
        tests, failed = 0, 0
        crashed = crashed or f"no cocotb results: {error}"
    for record in found:
        record["log"] = str(job / "sim.log")
        if crashed:
            record.update(status="error", reason=crashed)
        elif failed and record["status"] == "pass":
            record.update(status="fail", reason="cocotb reports the test failed")
    return found


def jobs(cases, corners):
    return [(case, corner) for case in cases
            for corner in (corners if case not in ONCE else corners[:1])]


def run_cases(cases, params, workers=2, folder=BUILD):
    order = jobs(cases, list(params))
    started = sorted(order, key=lambda job: LONGEST.index(job[0]) if job[0] in LONGEST else len(LONGEST))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(simulate, *job, params[job[1]], None, folder) for job in started}
        records = [record for job in order for record in futures[job].result()]
    return order, records


# ------------------------------------------------------------------------------
# Cold start for the model bench
# ------------------------------------------------------------------------------
def cold_start(params_path, fref=100e6, seeds=(1, 2, 3, 4), workers=2):
    """Reset release to the lock flag, in microseconds, one time per seed.

    A seed that does not lock within the case's cycle limit, or whose lock
    falls within the first judged monitor window, gives inf. A
    simulation that cannot run raises RunError. Every call builds in its own
    folder, because the model bench may run at several corners at once.
    """
    folder = BUILD / f"cold_start_{os.getpid()}_{threading.get_ident()}"
    build(folder)

    def one(seed):
        environment = {"RAICLK_FREF": repr(float(fref)), "RAICLK_SEED": str(int(seed))}
        record = simulate("cold_start", f"seed{seed}", params_path, environment, folder)[0]
        if record["status"] == "error" or "lock_us" not in record["figures"]:
            raise RunError(f"cold start, seed {seed}: {record.get('reason')}")
        lock_us = record["figures"]["lock_us"]
        return math.inf if lock_us is None else float(lock_us)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, seeds))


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
    parser.add_argument("--params", default=",".join(f"{c}=model/fitted/{c}.json" for c in CORNERS))
    parser.add_argument("--out", default=str(BUILD / "results.json"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    params = parse_params(args.params)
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
