#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring.py  ring bands, overlap and gain at 800 MHz
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.ngspice import SimulationError, environment
from model.rawfile import RawFileError
from model.ring_tune import (BIAS_TAU_MAX, band_table, overlap, step_response, top_band,
                             tune, window_limits, worst)

TARGET = 800e6


def top(header, netlist, folder, vdd):
    """The highest band alone, for the drawn ring's own configuration."""
    found = top_band(header, netlist, folder, vdd)
    print(f"fmax_mhz = {found['fmax'] / 1e6:.2f}")
    print(f"f_top_vlo_mhz = {found['low'] / 1e6:.2f}")
    print(f"f_top_vhi_mhz = {found['high'] / 1e6:.2f}")
    print(f"f_next_vhi_mhz = {found['next'] / 1e6:.2f}")
    print(f"step_ps = {found['step'] * 1e12:.3f}")
    print(f"cpu_s = {found['cpu']:.1f}")


def main():
    options = sys.argv[1:]
    if options not in ([], ["--top"]):
        raise SystemExit(f"usage: ring.py [--top], not {' '.join(options)}")
    env = environment()
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    vdd = env["vdd"]
    if options:
        top(header, netlist, folder, vdd)
        return

    # band table
    details = []
    table, cpu_bands = band_table(header, netlist, folder, vdd, details)
    rows = ["code,f_vlo_mhz,f_vhi_mhz"]
    for code, f_low, f_high in table:
        print(f"band {code:2d}  {f_low / 1e6:8.1f}  {f_high / 1e6:8.1f} MHz", file=sys.stderr)
        rows.append(f"{code},{f_low / 1e6:.3f},{f_high / 1e6:.3f}")
    (Path(folder) / "band_table.csv").write_text("\n".join(rows) + "\n")
    fmin = min(min(f_low, f_high) for _, f_low, f_high in table)
    fmax = max(max(f_low, f_high) for _, f_low, f_high in table)
    spans = [(f_high - f_low) / f_low for _, f_low, f_high in table]
    top_step = (table[0][1] - table[1][1]) / table[0][1]
    ratio = table[0][1] / table[-1][1]

    # table figures first, so that a ring with no band at 800 MHz still shows them
    print(f"fmin_mhz = {fmin / 1e6:.2f}")
    print(f"fmax_mhz = {fmax / 1e6:.2f}")
    print(f"overlap_pct = {100 * overlap(table):.2f}")

    # 800 MHz point at the loop step
    point = tune(header, netlist, folder, TARGET, vdd, table=table)

    # bias filter after a control step across the window
    low, high = window_limits(vdd)
    step = step_response(header, netlist, folder, point["code"], low, high, vdd)

    drift = worst([entry["drift"] for entry in details] + [point["drift"]])
    extended = sum(1 for entry in details if entry["extensions"])
    steps = sorted({entry["step"] for entry in details})

    print(f"kvco_mhz_v = {point['kvco'] / 1e6:.2f}")
    print(f"kvdd_mhz_v = {point['kvdd'] / 1e6:.2f}")
    print(f"band800 = {point['code']}")
    print(f"vctrl800 = {point['vctrl']:.4f}")
    print(f"f800_mhz = {point['frequency'] / 1e6:.3f}")
    print(f"span_min_pct = {100 * min(spans):.2f}")
    print(f"span_max_pct = {100 * max(spans):.2f}")
    print(f"top_step_pct = {100 * top_step:.2f}")
    print(f"frequency_ratio = {ratio:.3f}")
    print(f"current800_ma = {point['current'] * 1e3:.3f}")
    print(f"power800_mw = {point['current'] * vdd * 1e3:.3f}")
    for node, phase in sorted(point["phases"].items(), key=lambda item: item[1]):
        print(f"phase_{node}_deg = {phase:.1f}")
    print(f"step_ps = {point['step'] * 1e12:.3f}")
    print(f"table_step_min_ps = {steps[0] * 1e12:.2f}")
    print(f"table_step_max_ps = {steps[-1] * 1e12:.2f}")
    print(f"drift_max_pct = {100 * abs(drift):.4f}")
    print(f"extended_points = {extended}")
    print(f"settle_tau_ns = {step['tau'] * 1e9:.3f}")
    print(f"step_settle_ns = {step['settle'] * 1e9:.2f}")
    print(f"step_residual_pct = {step['residual'] * 100:.2f}")
    print(f"step_from_mhz = {step['initial'] / 1e6:.2f}")
    print(f"step_to_mhz = {step['final'] / 1e6:.2f}")
    print(f"cpu_s = {cpu_bands + point['cpu'] + step['cpu']:.1f}")

    # Every point waits five of the largest accepted time constant, so a slower
    # filter would leave the table unsettled even where the drift check passes.
    if step["tau"] > BIAS_TAU_MAX:
        raise SimulationError(f"bias filter time constant {step['tau'] * 1e9:.2f} ns is above "
                              f"the {BIAS_TAU_MAX * 1e9:.1f} ns that the waits assume")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RawFileError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
