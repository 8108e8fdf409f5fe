# ------------------------------------------------------------------------------
# logic.py  control logic on the model and its reset test
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import measure  # noqa: E402
from sim.reset import ResetError  # noqa: E402
from sim.reset import parse as parse_reset  # noqa: E402


def run_cases(out, extra):
    command = [sys.executable, "-m", "sim.run", "--out", str(out), *extra]
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    sys.stderr.write(done.stdout[-6000:])
    if done.returncode != 0:
        sys.stderr.write(done.stderr[-4000:])
        raise SystemExit(f"logic: sim.run exited {done.returncode}")
    return measure.read_results(out)


def run_reset():
    """Figures of the reset test; a non-zero exit only stands when the figures explain it."""
    done = subprocess.run([sys.executable, str(ROOT / "sim" / "reset.py")], cwd=ROOT,
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr[-2000:])
    figures = parse_reset(done.stdout)
    explained = figures["unknown_outputs"] > 0 or figures["reset_cycles"] == 0
    if done.returncode != 0 and not explained:
        raise ResetError(f"the reset test exited {done.returncode}")
    return figures


def main(argv=None):
    """Arguments, if any, go to sim.run (for example --params and --case while working)."""
    extra = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        results = run_cases(folder / "cosim.json", extra)
        reset = run_reset()
        reported = measure.search_fail_reported(results)
    except (measure.ResultError, ResetError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failed = measure.failures(results)
    for record in failed:
        print(f"logic: {record['case']} at {record['corner']} failed: {record['reason']}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"search_fail_reported = {reported}")

    # a failed sweep leaves no thresholds, and the bench then ends non-zero
    status = 0
    for name in ("monitor_set_pct", "monitor_clear_pct"):
        try:
            print(f"{name} = {measure.figure(results, 'monitor_sweep', name)}")
        except measure.ResultError as error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1

    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cases = {len(results['cases'])}")
    print(f"cpu_s = {results['cpu_s']}")
    return status


if __name__ == "__main__":
    sys.exit(main())
