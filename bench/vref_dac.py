# ------------------------------------------------------------------------------
# vref_dac.py  centring DAC testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from model import dac, ngspice, params, rawfile
from gilbert import GILBERT_DROP

ROOT       = Path(__file__).resolve().parent.parent
FITTED     = ROOT / "model" / "fitted"
LEAD       = 300e-9
RAMP_STEP  = 200e-9
JUMP_STEP  = 300e-9
JUMPS      = (255, 0, 255, 127, 128, 127, 0)
EDGE       = 50e-12
LOAD_LENGTH = 12.49
REPORTED   = (0, 1, 4, 127, 128, 252, 255)
PWL_POINTS = 8
STDCELLS   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ------------------------------------------------------------------------------
# code sequence
# ------------------------------------------------------------------------------
def schedule():
    """Start time and code of every step: a ramp over all codes, then large jumps."""
    steps = [(LEAD + code * RAMP_STEP, code) for code in range(dac.CODES)]
    start = LEAD + dac.CODES * RAMP_STEP
    for index, code in enumerate(JUMPS):
        steps.append((start + index * JUMP_STEP, code))
    stop = start + len(JUMPS) * JUMP_STEP
    return steps, stop


def bit_source(bit, steps, vdd):
    """PWL of the inverted bit, so that the driving inverter gives the bit itself."""
    points = []
    level = None
    for start, code in steps:
        value = 0.0 if dac.bits(code)[bit] else vdd
        if level is None:
            points.append(f"0 {value}")
        elif value != level:
            points.append(f"{start:.4e} {level} {start + EDGE:.4e} {value}")
        level = value
    lines = [" ".join(points[index:index + PWL_POINTS])
             for index in range(0, len(points), PWL_POINTS)]
    return "\n+ ".join(lines)


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def deck(env, steps, stop):
    vdd = env["vdd"]
    drivers = []
    for bit, name in enumerate(dac.INPUTS):
        drivers.append(f"vb{bit} bn{bit} 0 pwl({bit_source(bit, steps, vdd)})")
        drivers.append(f"xd{bit} bn{bit} vss vss vddl vddl {name} sky130_fd_sc_hd__inv_1")
    drivers = "\n".join(drivers)
    inputs = " ".join(dac.INPUTS)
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
xbias  vdd vss bias_en nbias ntail vlo vhi nring bias

* Gilbert outputs at their null: common mode behind the load resistance
vcm    cm     0 {{vdd-{GILBERT_DROP}}}
xrp    cm     pd_p 0 {load}
xrn    cm     pd_n 0 {load}

* DAC into the amplifier reference input and the centring comparator
vhold  hold_n 0 {{vdd}}
xhold  hold_n vss vss vddl vddl ftl_hold sky130_fd_sc_hd__inv_1
xdac   vdda vss {inputs} vref vref_dac
xamp   vdd vss pd_p pd_n vref ftl_hold nbias amp loopamp
xlf    vdd vss amp vctrl ftl_hold loopfilt
xwin   vdd vss vctrl vlo vhi vref nbias ctrl_lo ctrl_hi ctrl_up vss wincomp

.control
set filetype=binary
tran 0.5n {stop:.5e} 0 1n
write vref_dac.raw v(vref) v(vlo) v(vhi) v(code5) i(vdac)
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


def fitted_loop(env):
    """Fitted loop of the corner, or of its process corner at a crossing."""
    path = FITTED / f"{env['SIGNOFF_CORNER']}.json"
    if not path.is_file():
        path = FITTED / f"{os.environ.get('SIGNOFF_PROCESS', '')}.json"
        print(f"correction per pulse from the loop fitted at {path.stem}", file=sys.stderr)
    return params.load(path)["loop"]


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
    starts = [start for start, _ in steps[:dac.CODES]]
    levels = dac.step_levels(time, vref, starts, RAMP_STEP)
    currents = dac.step_levels(time, supply, starts, RAMP_STEP)
    figures = dac.ladder(levels)

    # correction per pulse from the fitted loop at the coarse taps
    loop = fitted_loop(env)
    slopes = dac.error_slopes(loop, levels[::dac.FINE])
    fine_ps = dac.correction(slopes, figures["fine_steps"], loop.ratio, loop.t0)
    coarse_ps = loop.ratio * np.abs(slopes) * np.diff(levels[::dac.FINE]) * loop.t0

    # settling after each jump, from the code edge to half a coarse and half a fine step
    worst, worst_fine = 0.0, 0.0
    for index in range(dac.CODES, len(steps)):
        start = steps[index][0]
        end = start + JUMP_STEP - 1e-9
        worst = max(worst, settling(time, vref, start, end, figures["coarse_mean"] / 2))
        worst_fine = max(worst_fine, settling(time, vref, start, end, figures["fine_mean"] / 2))

    # window ends from the bias ladder over the ramp
    ramp = (time > LEAD) & (time < LEAD + dac.CODES * RAMP_STEP)
    vlo = plot["v(vlo)"][ramp].mean()
    vhi = plot["v(vhi)"][ramp].mean()
    top = dac.coarse_code(dac.COARSE - 1)

    for code in REPORTED:
        print(f"vref_{code} = {levels[code]:.5g}")
    print(f"vlo = {vlo:.5g}")
    print(f"vhi = {vhi:.5g}")
    print(f"error_low_mv = {(levels[0] - vlo) * 1e3:.4g}")
    print(f"error_high_mv = {(levels[top] - vhi) * 1e3:.4g}")
    print(f"step_mv = {figures['coarse_mean'] * 1e3:.5g}")
    print(f"step_max_mv = {figures['coarse_max'] * 1e3:.5g}")
    print(f"fine_step_mv = {figures['fine_mean'] * 1e3:.5g}")
    print(f"fine_step_max_mv = {figures['fine_max'] * 1e3:.5g}")
    print(f"min_step_mv = {figures['fine_min'] * 1e3:.5g}")
    print(f"dnl_lsb = {figures['dnl']:.4g}")
    print(f"inl_lsb = {figures['inl']:.4g}")
    print(f"monotonic = {int(figures['fine_min'] > 0)}")
    print(f"error_per_step_pct = {np.nanmax(np.abs(slopes)) * figures['coarse_mean'] * 100:.4g}")
    print(f"step_ps = {np.nanmax(coarse_ps) * 1e12:.4g}")
    print(f"fine_step_ps = {np.nanmax(fine_ps) * 1e12:.4g}")
    print(f"fine_step_mean_ps = {np.nanmean(fine_ps) * 1e12:.4g}")
    print(f"half_step_ps = {np.nanmax(fine_ps) / 2 * 1e12:.4g}")
    print(f"locked_segments = {np.count_nonzero(np.isfinite(slopes))}")
    print(f"settle_ns = {worst * 1e9:.4g}")
    print(f"settle_fine_ns = {worst_fine * 1e9:.4g}")
    print(f"i_supply_max_ua = {currents.max() * 1e6:.4g}")
    print(f"cpu_s = {cpu:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, rawfile.RawFileError, params.ParameterError,
            ValueError, KeyError) as error:
        print(f"vref_dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
