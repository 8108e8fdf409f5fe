# ------------------------------------------------------------------------------
# refbuf.py  reference buffer and pdref testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from model import ngspice, rawfile

SOURCE_OHM  = 50
EDGE        = 200e-12
SINE_VPP    = 0.4
SQUARE_VPP  = 1.8
GATE_LOAD   = 5e-15
STEP_MAX    = 50e-12
STOP        = {62.5e6: 5.0e-6, 100e6: 5.0e-6}
AVERAGE     = 10
SETTLE_BAND = 10e-3

CASES = (
    ("sq45_62m5",  62.5e6, "square", 0.45),
    ("sq55_62m5",  62.5e6, "square", 0.55),
    ("sine_62m5",  62.5e6, "sine",   0.50),
    ("sq45_100m",  100e6,  "square", 0.45),
    ("sq55_100m",  100e6,  "square", 0.55),
    ("sine_100m",  100e6,  "sine",   0.50),
)


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def standard_cell(name):
    """One subcircuit of the PDK's sky130_fd_sc_hd SPICE library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    start = text.index(f".subckt {name} ")
    end = text.index(".ends", start) + len(".ends")
    return text[start:end]


def source(kind, frequency, duty):
    period = 1 / frequency
    if kind == "sine":
        return f"sin({{vdd/2}} {SINE_VPP / 2} {frequency:.6e})"
    width = duty * period - EDGE
    return (f"pulse(0 {SQUARE_VPP} {period / 4:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.6e} {period:.6e})")


def deck(env, name, frequency, kind, duty):
    return f"""refbuf and pdref testbench, case {name}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{standard_cell('sky130_fd_sc_hd__inv_1')}
.options method=trap

* supplies, one for each block
vrb    vdd_rb  0 {{vdd}}
vpd    vdd_pd  0 {{vdd}}
vpg    vdd_pg  0 {{vdd}}
vlg    vdd_lg  0 {{vdd}}
vss    vss     0 0
vring  ring    0 {{vdd/2}}

* reference from a 50 ohm generator
vgen   gen     0 {source(kind, frequency, duty)}
rgen   gen     ref_in {SOURCE_OHM}

* reference path
xrb    vdd_rb  vss ref_in refclk refbuf
xpd    vdd_pd  vss refclk pdref pdref_b pdref
xpg    vdd_pg  vss refclk inj_en inj pulsegen

* refclk logic input, inj_en from a logic cell
xlogic refclk  vss vss vdd_lg vdd_lg logic sky130_fd_sc_hd__inv_1
xen    vss     vss vss vdd_lg vdd_lg inj_en sky130_fd_sc_hd__inv_1

* loads: enlarged injection switch and two Gilbert switching gates
xsw1   ring ring inj vss inj_switch
xsw2   ring ring inj vss inj_switch
cgp    pdref   vss {GATE_LOAD:.3e}
cgn    pdref_b vss {GATE_LOAD:.3e}

.ic v(xpd.vservo)={{vdd/2}}

.control
set filetype=binary
tran 10p {STOP[frequency]:.4e} 0 {STEP_MAX:.3e}
write {name}.raw v(ref_in) v(refclk) v(pdref) v(pdref_b) v(inj) v(xpd.vservo) i(vrb) i(vpd) i(vpg)
.endc
.end
"""


# ------------------------------------------------------------------------------
# waveform helpers
# ------------------------------------------------------------------------------
def crossings(time, value, level, rising):
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def average(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def measure(plot, vdd, period):
    time = plot.time
    refclk = plot["v(refclk)"]
    pdref = plot["v(pdref)"]
    pdref_b = plot["v(pdref_b)"]

    # duty from the differential crossings that the Gilbert pair switches on
    difference = pdref - pdref_b
    rises = crossings(time, difference, 0.0, True)
    falls = crossings(time, difference, 0.0, False)
    if len(rises) < AVERAGE + 2:
        raise ngspice.SimulationError(f"pdref made only {len(rises)} rising edges")
    duty = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        duty.append(np.nan if len(fall) != 1 else 100 * (fall[0] - start) / (stop - start))
    duty = np.array(duty)
    final = np.mean(duty[-AVERAGE:])
    if not np.isfinite(final):
        raise ngspice.SimulationError("pdref duty undefined in the last cycles")

    # replica delay and skew, single-ended at vdd/2
    clock = crossings(time, refclk, vdd / 2, True)
    up = crossings(time, pdref, vdd / 2, True)
    down = crossings(time, pdref, vdd / 2, False)
    up_b = crossings(time, pdref_b, vdd / 2, True)
    down_b = crossings(time, pdref_b, vdd / 2, False)
    delay, skew = [], []
    for edge in up[-AVERAGE - 1:-1]:
        delay.append(edge - clock[clock < edge][-1])
        skew.append(abs(down_b[np.argmin(abs(down_b - edge))] - edge))
    for edge in down[-AVERAGE - 1:-1]:
        skew.append(abs(up_b[np.argmin(abs(up_b - edge))] - edge))

    # servo state and its settling
    start, stop = time[-1] - AVERAGE * period, time[-1]
    vservo = plot["v(xpd.vservo)"]
    final_vservo = average(time, vservo, start, stop)
    outside = np.flatnonzero(np.abs(vservo - final_vservo) > SETTLE_BAND)
    settle = time[outside[-1]] if len(outside) else time[0]
    if settle > start:
        raise ngspice.SimulationError(f"vservo still moving at {settle * 1e6:.2f} us")

    # power over whole cycles at the end
    power = {block: -vdd * average(time, plot[f"i({source})"], start, stop)
             for block, source in (("refbuf", "vrb"), ("pdref", "vpd"), ("pulsegen", "vpg"))}

    return {
        "duty": final,
        "settle": settle,
        "t_rep": np.mean(delay),
        "skew": max(skew),
        "vservo": final_vservo,
        "power": power,
    }


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = env["vdd"]
    results = {}
    cpu_total = 0.0

    for name, frequency, kind, duty in CASES:
        text = deck(env, name, frequency, kind, duty)
        _, cpu = ngspice.run(text, name, folder)
        cpu_total += cpu
        plot = rawfile.read(folder / f"{name}.raw")[0]
        results[name] = measure(plot, vdd, 1 / frequency)

    for name, result in results.items():
        print(f"duty_{name}_pct = {result['duty']:.4f}")
    for name, result in results.items():
        print(f"vservo_{name}_v = {result['vservo']:.4f}")
    duties = [result["duty"] for result in results.values()]
    delays = [result["t_rep"] * 1e12 for result in results.values()]
    print(f"duty_min_pct = {min(duties):.4f}")
    print(f"duty_max_pct = {max(duties):.4f}")
    print(f"t_rep_ps = {np.mean(delays):.1f}")
    print(f"t_rep_spread_ps = {max(delays) - min(delays):.1f}")
    print(f"skew_max_ps = {max(result['skew'] for result in results.values()) * 1e12:.1f}")
    print(f"settle_us = {max(result['settle'] for result in results.values()) * 1e6:.3f}")

    # power at the highest reference rate, worst input
    fast = [results[name] for name, frequency, _, _ in CASES if frequency == 100e6]
    worst = max(fast, key=lambda result: sum(result["power"].values()))
    for block, value in worst["power"].items():
        print(f"power_{block}_uw = {value * 1e6:.1f}")
    print(f"power_uw = {sum(worst['power'].values()) * 1e6:.1f}")
    print(f"cpu_s = {cpu_total:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, rawfile.RawFileError) as error:
        print(f"refbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
