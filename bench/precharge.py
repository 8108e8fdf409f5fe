# ------------------------------------------------------------------------------
# precharge.py  loop filter precharge and loop gain testbench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

import gilbert
from model import ngspice, rawfile

STOP      = 1.5e-6
MAX_STEP  = 50e-12
TOLERANCE = 5e-3
BUDGET    = 0.64e-6
PHASE     = 0
STARTS    = {"up": 0.0, "down": 1.8}
GAIN_AT   = (84, 96, 108)


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def deck(env, start):
    """Loop filter nodes preset to a rail with ftl_hold asserted from time zero."""
    return f"""precharge of the loop filter from {start} V
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.options method=trap
{gilbert.standard_cells('sky130_fd_sc_hd__inv_1', 'sky130_fd_sc_hd__inv_2')}

vdd vdd 0 {{vdd}}
{gilbert.bias()}
{gilbert.clock_pair('pd', 'pdref', 'pdref_b', 0.0)}
{gilbert.clock_pair('dv', 'div8', 'div8_b', gilbert.PERIOD * PHASE / 360)}
{gilbert.reference(gilbert.VREF_MID)}
{gilbert.core(hold=True)}
.ic v(vctrl)={start} v(xlf.x)={start}

.control
set filetype=binary
tran 10p {STOP:.4e} 0 {MAX_STEP:.3e}
write precharge.raw v(vctrl) v(xlf.x) v(vref) v(amp)
.endc
.end
"""


def settling_time(time, error, tolerance):
    """Time after which the error stays inside the tolerance."""
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        raise ngspice.SimulationError("never settled inside the tolerance")
    return float(time[outside[-1] + 1])


def precharge(env, name, start):
    folder = Path(env["SIGNOFF_DIR"]) / name
    log, cpu = ngspice.run(deck(env, start), name, folder)
    plot = rawfile.read(folder / "precharge.raw")[0]
    reference = plot["v(vref)"]
    error = np.maximum(np.abs(plot["v(vctrl)"] - reference), np.abs(plot["v(xlf.x)"] - reference))
    return settling_time(plot.time, error, TOLERANCE), float(error[-1]), cpu


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main():
    env = ngspice.environment()
    cpu = 0.0

    for direction, start in STARTS.items():
        settled, residual, seconds = precharge(env, f"precharge_{direction}", start * env["vdd"] / 1.8)
        cpu += seconds
        label = "precharge_us" if direction == "up" else "precharge_down_us"
        print(f"{label} = {settled * 1e6:.4f}")
        print(f"{label.replace('_us', '_residual_mv')} = {residual * 1e3:.3f}")

    table, seconds, _ = gilbert.sweep(env, GAIN_AT)
    cpu += seconds
    phases, vd, _, vamp, _, _ = table.T
    kpd = gilbert.slope_per_radian(phases, vd, gilbert.NULL_TARGET, gilbert.LINEAR)
    product = gilbert.slope_per_radian(phases, vamp, gilbert.NULL_TARGET, gilbert.LINEAR)
    print(f"kpd_v_rad = {kpd:.4f}")
    print(f"kpd_times_a_v_rad = {product:.4f}")
    print(f"budget_us = {BUDGET * 1e6:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, rawfile.RawFileError, KeyError) as error:
        print(f"precharge bench failed: {error}", file=sys.stderr)
        sys.exit(1)
