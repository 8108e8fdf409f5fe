# ------------------------------------------------------------------------------
# pulsegen.py  injection pulse generator testbench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from model import ngspice, rawfile
from refbuf import crossings, standard_cell

FREQUENCY  = 100e6
SOURCE_OHM = 50
EDGE       = 200e-12
ENABLE_AT  = 105e-9
STOP       = 305e-9
STEP_MAX   = 20e-12
SWITCHES   = {"": 1, "_x2": 2}


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def deck(env, switches):
    period = 1 / FREQUENCY
    width = period / 2 - EDGE
    loads = "\n".join(f"xsw{index} ring ring inj vss inj_switch" for index in range(switches))
    return f"""pulse generator testbench, {switches} injection switches
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{standard_cell('sky130_fd_sc_hd__inv_1')}
.options method=trap

* supplies
vpg    vdd_pg  0 {{vdd}}
vdd    vdd     0 {{vdd}}
vss    vss     0 0
vring  ring    0 {{vdd/2}}

* reference from a 50 ohm generator through the reference buffer
vgen   gen     0 pulse(0 {{vdd}} {period / 4:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
rgen   gen     ref_in {SOURCE_OHM}
xrb    vdd     vss ref_in refclk refbuf
xpd    vdd     vss refclk pdref pdref_b pdref
xlogic refclk  vss vss vdd vdd logic sky130_fd_sc_hd__inv_1
cgp    pdref   vss 5f
cgn    pdref_b vss 5f

* inj_en from a logic cell, asserted after ten cycles
ven    en_b    0 pwl(0 {{vdd}} {ENABLE_AT:.4e} {{vdd}} {ENABLE_AT + 100e-12:.4e} 0)
xen    en_b    vss vss vdd vdd inj_en sky130_fd_sc_hd__inv_1

* pulse generator and injection switch gates
xpg    vdd_pg  vss refclk inj_en inj pulsegen
{loads}

.ic v(xpd.vservo)={{vdd/2}}

.control
set filetype=binary
tran 5p {STOP:.4e} 0 {STEP_MAX:.3e}
write switches{switches}.raw v(refclk) v(inj) v(inj_en) i(vpg)
.endc
.end
"""


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
def measure(plot, vdd):
    time = plot.time
    refclk = plot["v(refclk)"]
    inj = plot["v(inj)"]

    disabled = time < ENABLE_AT
    leak = max(inj[disabled & (time > 20e-9)])

    clock = crossings(time, refclk, vdd / 2, True)
    up = crossings(time, inj, vdd / 2, True)
    down = crossings(time, inj, vdd / 2, False)
    up = up[up > ENABLE_AT + 20e-9]
    if len(up) < 5:
        raise ngspice.SimulationError(f"only {len(up)} injection pulses after inj_en")
    if np.any(crossings(time[disabled], inj[disabled], vdd / 2, True).size):
        raise ngspice.SimulationError("pulse fired with inj_en low")

    low, high = 0.1 * vdd, 0.9 * vdd
    low_up, high_up = crossings(time, inj, low, True), crossings(time, inj, high, True)
    low_down, high_down = crossings(time, inj, low, False), crossings(time, inj, high, False)

    width, delay, rise, fall = [], [], [], []
    for edge in up[:-1]:
        end = down[down > edge][0]
        width.append(end - edge)
        delay.append((edge + end) / 2 - clock[clock < edge][-1])
        rise.append(high_up[high_up > edge][0] - low_up[low_up < edge][-1])
        fall.append(low_down[low_down > end][0] - high_down[high_down < end][-1])
    return {
        "width": np.mean(width),
        "delay": np.mean(delay),
        "rise": np.mean(rise),
        "fall": np.mean(fall),
        "peak": max(inj),
        "leak": leak,
        "power": -vdd * np.mean(plot["i(vpg)"][time > ENABLE_AT + 20e-9]),
    }


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = env["vdd"]
    cpu_total = 0.0

    for suffix, switches in SWITCHES.items():
        _, cpu = ngspice.run(deck(env, switches), f"switches{switches}", folder)
        cpu_total += cpu
        result = measure(rawfile.read(folder / f"switches{switches}.raw")[0], vdd)
        print(f"width{suffix}_ps = {result['width'] * 1e12:.1f}")
        print(f"delay{suffix}_ps = {result['delay'] * 1e12:.1f}")
        print(f"rise{suffix}_ps = {result['rise'] * 1e12:.1f}")
        print(f"fall{suffix}_ps = {result['fall'] * 1e12:.1f}")
        print(f"peak{suffix}_v = {result['peak']:.3f}")
        print(f"off_level{suffix}_mv = {result['leak'] * 1e3:.1f}")
        print(f"power{suffix}_uw = {result['power'] * 1e6:.1f}")
    print(f"cpu_s = {cpu_total:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, rawfile.RawFileError) as error:
        print(f"pulsegen bench failed: {error}", file=sys.stderr)
        sys.exit(1)
