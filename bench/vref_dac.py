# ------------------------------------------------------------------------------
# vref_dac.py  centring DAC testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from model import ngspice, rawfile
from gilbert import GILBERT_DROP

BITS       = 6
LEAD       = 300e-9
RAMP_STEP  = 200e-9
JUMP_STEP  = 300e-9
JUMPS      = (63, 0, 63, 31, 32, 31, 0)
EDGE       = 50e-12
LOAD_LENGTH = 12.49
REPORTED   = (0, 1, 31, 32, 62, 63)
STDCELLS   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ------------------------------------------------------------------------------
# code sequence
# ------------------------------------------------------------------------------
def schedule():
    """Start time and code of every step: a ramp over all codes, then large jumps."""
    steps = [(LEAD + code * RAMP_STEP, code) for code in range(2 ** BITS)]
    start = LEAD + 2 ** BITS * RAMP_STEP
    for index, code in enumerate(JUMPS):
        steps.append((start + index * JUMP_STEP, code))
    stop = start + len(JUMPS) * JUMP_STEP
    return steps, stop


def bit_source(bit, steps, vdd):
    """PWL of the inverted bit, so that the driving inverter gives the bit itself."""
    points = []
    level = None
    for start, code in steps:
        value = 0.0 if (code >> bit) & 1 else vdd
        if level is None:
            points.append(f"0 {value}")
        elif value != level:
            points.append(f"{start:.4e} {level} {start + EDGE:.4e} {value}")
        level = value
    return " ".join(points)


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def deck(env, steps, stop):
    vdd = env["vdd"]
    drivers = []
    for bit in range(BITS):
        drivers.append(f"vb{bit} bn{bit} 0 pwl({bit_source(bit, steps, vdd)})")
        drivers.append(f"xd{bit} bn{bit} vss vss vddl vddl c{bit} sky130_fd_sc_hd__inv_1")
    drivers = "\n".join(drivers)
    load = f"sky130_fd_pr__res_high_po W=1.41 L={LOAD_LENGTH} mult=1 m=1"
    return f"""vref_dac code ramp and code jumps into the loop amplifier
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {STDCELLS}
.options method=trap

* supplies, DAC on its own
vdd    vdd    0 {{vdd}}
vdac   vdda   0 {{vdd}}
vlogic vddl   0 {{vdd}}
vss    vss    0 0

* code from standard cells
{drivers}

* bias cell for nbias and the window ladder
ven    en_n   0 0
xen    en_n   vss vss vddl vddl bias_en sky130_fd_sc_hd__inv_1
xbias  vdd vss bias_en nbias ntail vlo vhi bias

* Gilbert outputs at their null: common mode behind the load resistance
vcm    cm     0 {{vdd-{GILBERT_DROP}}}
xrp    cm     pd_p 0 {load}
xrn    cm     pd_n 0 {load}

* DAC into the amplifier reference input and the centring comparator
vhold  hold_n 0 {{vdd}}
xhold  hold_n vss vss vddl vddl ftl_hold sky130_fd_sc_hd__inv_1
xdac   vdda vss c0 c1 c2 c3 c4 c5 vref vref_dac
xamp   vdd vss pd_p pd_n vref ftl_hold nbias amp loopamp
xlf    vdd vss amp vctrl ftl_hold loopfilt
xwin   vdd vss vctrl vlo vhi vref nbias ctrl_lo ctrl_hi ctrl_up vss wincomp

.control
set filetype=binary
tran 0.5n {stop:.5e} 0 1n
write vref_dac.raw v(vref) v(vlo) v(vhi) v(c5) i(vdac)
.endc
.end
"""


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def settling(time, value, start, stop, band):
    """Time after start at which value last leaves final +- band."""
    window = (time >= start) & (time <= stop)
    final = value[window][-1]
    outside = np.nonzero(np.abs(value[window] - final) > band)[0]
    if not outside.size:
        return 0.0
    return time[window][outside[-1] + 1] - start


def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    steps, stop = schedule()
    _, cpu = ngspice.run(deck(env, steps, stop), "vref_dac", folder)
    plot = rawfile.last(folder / "vref_dac.raw")
    time = plot.time
    vref = plot["v(vref)"]
    supply = -plot["i(vdac)"]

    # static value and current at the end of every ramp step
    levels = np.empty(2 ** BITS)
    currents = np.empty(2 ** BITS)
    for start, code in steps[:2 ** BITS]:
        window = (time > start + 0.8 * RAMP_STEP) & (time < start + 0.95 * RAMP_STEP)
        if not window.any():
            raise ngspice.SimulationError(f"no samples for code {code}")
        levels[code] = vref[window].mean()
        currents[code] = supply[window].mean()
    lsb = (levels[-1] - levels[0]) / (2 ** BITS - 1)
    if lsb <= 0:
        raise ngspice.SimulationError("vref does not rise with the code")
    steps_v = np.diff(levels)
    dnl = steps_v / lsb - 1
    line = levels[0] + lsb * np.arange(2 ** BITS)
    inl = (levels - line) / lsb

    # settling after each jump, from the code edge to half an LSB
    worst = 0.0
    for index in range(2 ** BITS, len(steps)):
        start = steps[index][0]
        end = start + JUMP_STEP
        worst = max(worst, settling(time, vref, start, end - 1e-9, lsb / 2))

    # window ends from the bias ladder over the ramp
    ramp = (time > LEAD) & (time < LEAD + 2 ** BITS * RAMP_STEP)
    vlo = plot["v(vlo)"][ramp].mean()
    vhi = plot["v(vhi)"][ramp].mean()

    for code in REPORTED:
        print(f"vref_{code} = {levels[code]:.5g}")
    print(f"vlo = {vlo:.5g}")
    print(f"vhi = {vhi:.5g}")
    print(f"error_low_mv = {(levels[0] - vlo) * 1e3:.4g}")
    print(f"error_high_mv = {(levels[-1] - vhi) * 1e3:.4g}")
    print(f"lsb_mv = {lsb * 1e3:.5g}")
    print(f"step_max_mv = {steps_v.max() * 1e3:.5g}")
    print(f"step_min_mv = {steps_v.min() * 1e3:.5g}")
    print(f"dnl_worst_lsb = {np.abs(dnl).max():.4g}")
    print(f"inl_worst_lsb = {np.abs(inl).max():.4g}")
    print(f"monotonic = {int((np.diff(levels) > 0).all())}")
    print(f"settle_ns = {worst * 1e9:.4g}")
    print(f"i_supply_max_ua = {currents.max() * 1e6:.4g}")
    print(f"cpu_s = {cpu:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, rawfile.RawFileError, KeyError) as error:
        print(f"vref_dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
