# ------------------------------------------------------------------------------
# pdref.py  replica delay match and duty testbench
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from model import ngspice, pdref_match, rawfile

RATES         = ((62.5e6, "62"), (100e6, "100"))
MISMATCH_RATE = 100e6
SEEDS         = range(1, 11)


def mismatch_header(header, folder, seed):
    """The corner's model header with device mismatch on and its own seed."""
    text = Path(header).read_text()
    text, switched = re.subn(r"\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"\.option seed=\d+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise ngspice.SimulationError(f"{header}: no MC_MM_SWITCH or seed line to set")
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return str(path)


def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    total = 0.0

    # nominal devices
    for fref, label in RATES:
        result = pdref_match.dt(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder,
                                env["vdd"], fref)
        total += result["cpu"]
        print(f"dt_{label}_ps = {result['dt'] * 1e12:.2f}")
        for part in ("replica", "path", "pulse", "outbuf", "divider"):
            print(f"{part}_{label}_ps = {result[part] * 1e12:.2f}")
        print(f"duty_{label}_pct = {result['duty'] * 100:.4f}")
        print(f"centre_shift_{label}_ps = {result['centre_shift'] * 1e12:.2f}")
        print(f"div8_duty_{label}_pct = {result['div8_duty'] * 100:.4f}")
        print(f"null_shift_{label}_ps = {result['null_shift'] * 1e12:.2f}")
        print(f"vservo_{label}_v = {result['vservo']:.4f}")
        print(f"settle_runs_{label} = {result['settle_runs']}")

    # mismatch samples, typical corner only
    if env["SIGNOFF_CORNER"] == "tt":
        duties = []
        for seed in SEEDS:
            header = mismatch_header(env["SIGNOFF_HEADER"], folder, seed)
            _, settled, cpu = pdref_match.settle(header, env["SIGNOFF_NETLIST"], folder,
                                                 env["vdd"], MISMATCH_RATE)
            total += cpu
            duties.append(settled["duty"] * 100)
            print(f"duty_seed{seed}_pct = {duties[-1]:.4f}")
        errors = np.array(duties) - 50
        print(f"duty_mm_mean_pct = {np.mean(duties):.4f}")
        print(f"duty_mm_sigma_pct = {np.std(duties, ddof=1):.4f}")
        print(f"duty_mm_worst_pct = {errors[np.argmax(np.abs(errors))] + 50:.4f}")

    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, rawfile.RawFileError, ValueError) as error:
        print(f"pdref bench failed: {error}", file=sys.stderr)
        sys.exit(1)
