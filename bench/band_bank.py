#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# band_bank.py  band bank capacitance, steps and bit weights
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bank
from model.ngspice import SimulationError, environment
from model.rawfile import RawFileError


def main():
    if sys.argv[1:]:
        raise SystemExit(f"usage: band_bank.py, not {' '.join(sys.argv[1:])}")
    env = environment()
    capacitance, drift, cpu = bank.measure(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                           env["SIGNOFF_DIR"], env["vdd"])

    # table of every code
    rows = ["code,c_ff"] + [f"{code},{value * 1e15:.4f}" for code, value in enumerate(capacitance)]
    (Path(env["SIGNOFF_DIR"]) / "bank_table.csv").write_text("\n".join(rows) + "\n")

    found = bank.figures(capacitance)
    print(f"c_code0_ff = {found['code0'] * 1e15:.3f}")
    print(f"c_code63_ff = {found['code63'] * 1e15:.3f}")
    for bit, value in enumerate(found["bits"]):
        print(f"c_bit{bit}_ff = {value * 1e15:.3f}")
    print(f"unit_ff = {found['unit'] * 1e15:.4f}")
    for bit, error in enumerate(found["errors"]):
        print(f"err_bit{bit}_pct = {100 * error:.2f}")
    print(f"min_step_ff = {found['min_step'] * 1e15:.3f}")
    print(f"min_step_code = {found['min_step_code']}")
    print(f"weight_err_pct = {100 * abs(found['weight_err']):.2f}")
    print(f"weight_err_bit = {found['weight_err_bit']}")
    print(f"drift_max_pct = {100 * max(abs(change) for change in drift):.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RawFileError) as error:
        print(f"band bank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
