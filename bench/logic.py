# ------------------------------------------------------------------------------
# logic.py  control logic on design plants and its reset test
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402
from model.plant import design_params  # noqa: E402
from sim import measure  # noqa: E402
from sim.reset import ResetError  # noqa: E402
from sim.reset import parse as parse_reset  # noqa: E402

# ------------------------------------------------------------------------------
# Design plant
# ------------------------------------------------------------------------------
# The plant of this bench holds the raiclk architecture's design values
# (sections 3 Frequency-tracking loop, 4 Injection and residual error and
# 5 Frequency plan), not any bench's fit, so no cell's change reaches it.
DESIGN = {
    "fref":      100e6,     # Hz
    "k_pd":      0.3,       # V/rad, section 3
    "k_amp":     2.8,       # K_AMP F(0), section 3
    "kvco":      140e6,     # Hz/V at 800 MHz, section 3 (120 to 170)
    "kvdd":      100e6,     # Hz/V, the ring's supply gain at most, section 4
    "vdd":       1.8,       # V
    "r1":        475e3,     # ohm, tau1 = (R1 + R2) C = 10 us, section 3
    "r2":        25e3,      # ohm, tau2 = R2 C = 0.5 us, a = 0.05
    "c":         20e-12,    # F
    "c3":        0.4e-12,   # F, ripple pole with R2, section 3
    "v_lo":      0.55,      # V, control window and vref DAC span, section 3
    "v_hi":      1.25,      # V
    "beta":      0.4,       # section 4
    "zero":      0.40,      # stable zero, ring periods after the stage-2 crossing, section 4
    "dt":        0.0,       # s, pdref against the injection path
    "top_band":  950e6,     # Hz, band code 0 at mid-window; 855 MHz on the slow plant, section 5
    "top_step":  0.03,      # step between adjacent bands at the top, section 5
}

# Spreads of the same sections: K_VCO over its range, the hold range at its
# least (0.3%, beta 0.3 for a sinusoidal response) and beta at its most, and
# the bands 10% slow and fast.
SPREADS = {
    "design":      {},
    "design_slow": {"kvco": 120e6, "beta": 0.3, "top_band": 0.9 * DESIGN["top_band"]},
    "design_fast": {"kvco": 170e6, "beta": 0.55, "top_band": 1.1 * DESIGN["top_band"]},
}

# Cases on every design plant, and those on the nominal one alone. The cases
# that rest on a fitted plant run in the model bench. The 6 ps single-state
# offset and the stuck detector run here as well, because the slow plant has
# the least fine step (1.2 ps), which sets the span of a tie.
EVERY_PLANT = ("start_100mhz", "start_62mhz", "range_30mhz", "range_180mhz", "residual", "ref_stop",
               "no_count", "slip", "slip_before_lock", "slip_on_target", "div4_stop_track",
               "div4_stop_inject", "div4_stop_locked", "beat", "offset_6ps_high", "offset_6ps_low",
               "detector_stuck_high", "detector_stuck_low")
NOMINAL_ONLY = ("centre_once", "detector_offset_high", "detector_offset_low", "drift",
                "monitor_points", "monitor_sweep", "registers")


def write_plants(folder):
    """Parameter files of the design plants in folder; returns plant: path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, spread in SPREADS.items():
        plant = design_params(DESIGN | spread, f"bench/logic.py, design plant {name}")
        paths[name] = params.dump(plant["loop"], plant["bands"], folder / f"{name}.json",
                                  plant["generator"])
    return paths


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_cases(folder, cases, plants, name):
    out = folder / f"{name}.json"
    pairs = ",".join(f"{plant}={path}" for plant, path in plants.items())
    command = [sys.executable, "-m", "sim.run", "--out", str(out), "--params", pairs, "-j", "2"]
    command += [argument for case in cases for argument in ("--case", case)]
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
    if (sys.argv[1:] if argv is None else argv):
        raise SystemExit("usage: logic.py, without arguments (python3 -m sim.run runs single cases)")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    plants = write_plants(folder)
    nominal = {"design": plants["design"]}

    try:
        every = run_cases(folder, EVERY_PLANT, plants, "every_plant")
        alone = run_cases(folder, NOMINAL_ONLY, nominal, "nominal")
        reset = run_reset()
        reported = measure.search_fail_reported(every)
    except (measure.ResultError, ResetError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    records = every["cases"] + alone["cases"]
    failed = [record for record in records if record["status"] != "pass"]
    for record in failed:
        print(f"logic: {record['case']} on {record['corner']} failed: {record['reason']}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"search_fail_reported = {reported}")

    # a failed sweep leaves no thresholds, and the bench then ends non-zero
    status = 0
    for name in ("monitor_set_pct", "monitor_clear_pct"):
        try:
            print(f"{name} = {measure.figure(alone, 'monitor_sweep', name)}")
        except measure.ResultError as error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1

    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cases = {len(records)}")
    print(f"cpu_s = {every['cpu_s'] + alone['cpu_s']:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
