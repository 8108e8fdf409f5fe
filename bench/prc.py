#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# prc.py  injection phase response and hold range
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import prc  # noqa: E402
from model.ngspice import SimulationError, environment  # noqa: E402
from model.rawfile import RawFileError  # noqa: E402
from model.ring_tune import LOOP_STEP, band_table, tune  # noqa: E402

POINTS = (("800", 800e6), ("500", 500e6))
CHECKED = "800"


def write_table(path, result):
    period = result["period"]
    rows = ["phase,phase_ps,advance_ps,width_ps"]
    for phase, advance, width in sorted(zip(result["phases"], result["advances"],
                                            result["widths"])):
        rows.append(f"{phase:.5f},{phase * period * 1e12:.2f},{advance * 1e12:.3f},"
                    f"{width * 1e12:.1f}")
    path.write_text("\n".join(rows) + "\n")


def main():
    env = environment()
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"]
    folder = Path(env["SIGNOFF_DIR"])

    table, cpu = band_table(header, netlist, folder, vdd)
    for suffix, target in POINTS:
        point = tune(header, netlist, folder, target, vdd, table=table)
        result = prc.measure(header, netlist, folder, point["code"], point["vctrl"], vdd,
                             LOOP_STEP, name=f"prc_{suffix}")
        lock = prc.hold(result["phases"], result["advances"], result["period"])
        write_table(folder / f"prc_{suffix}.csv", result)
        cpu += point["cpu"] + result["cpu"]

        print(f"band_{suffix} = {point['code']}")
        print(f"vctrl_{suffix} = {point['vctrl']:.4f}")
        print(f"period_ps_{suffix} = {result['period'] * 1e12:.2f}")
        print(f"pulse_ps_{suffix} = {result['widths'].mean() * 1e12:.1f}")
        print(f"advance_max_ps_{suffix} = {lock['advance_max'] * 1e12:.2f}")
        print(f"retard_max_ps_{suffix} = {lock['retard_max'] * 1e12:.2f}")
        print(f"hold_slow_pct_{suffix} = {lock['hold_slow_pct']:.3f}")
        print(f"hold_fast_pct_{suffix} = {lock['hold_fast_pct']:.3f}")
        print(f"beta_{suffix} = {lock['beta']:.3f}")
        print(f"zero_frac_{suffix} = {lock['zero']:.4f}")
        print(f"phase_gap_{suffix} = {result['gap']:.4f}")
        print(f"fit_rms_ps_{suffix} = {result['residual_rms'] * 1e12:.3f}")

        # one pulse read again the slow way
        if suffix == CHECKED:
            slow = prc.check(header, netlist, folder, point["code"], point["vctrl"], vdd,
                             result, LOOP_STEP)
            cpu += slow["cpu"]
            print(f"check_advance_ps_{suffix} = {slow['advance'] * 1e12:.2f}")
            print(f"check_error_ps_{suffix} = "
                  f"{(slow['fast_advance'] - slow['advance']) * 1e12:.2f}")

    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RawFileError, ValueError) as error:
        print(f"prc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
