# ------------------------------------------------------------------------------
# outbuf.py  output buffer testbench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from model import measure, ngspice, rawfile

FREQUENCIES = (800e6, 500e6, 900e6)
EDGE        = 150e-12
SOURCE_OHM  = 1000
LOAD_F      = 50e-15
CYCLES      = 10
SETTLE      = 4


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def deck(env, frequency):
    period = 1 / frequency
    width = period / 2 - EDGE
    step = period / 200
    return f"""outbuf testbench at {frequency / 1e6:.0f} MHz
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.options method=trap

* supplies
vdd   vdd   0 {{vdd}}
vddl  vddl  0 {{vdd}}
vss   vss   0 0

* ring node pair, nearly rail to rail, through the stage output resistance
vp    srcp  0 pulse({{0.05*vdd}} {{0.95*vdd}} {period / 4:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
vn    srcn  0 pulse({{0.95*vdd}} {{0.05*vdd}} {period / 4:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
rp    srcp  inp {SOURCE_OHM}
rn    srcn  inn {SOURCE_OHM}

* buffer, output pad load and divider clock input on its own supply
xbuf  vdd   vss   inp inn out outbuf
cload out   0     {LOAD_F:.3e}
xdiv  vddl  vss   out q tspc_div2

.control
set filetype=binary
tran {step:.4e} {CYCLES * period:.6e} 0 {step:.4e}
write outbuf.raw v(inp) v(inn) v(out) i(vdd) i(vp) i(vn)
.endc
.end
"""


# ------------------------------------------------------------------------------
# waveform helpers
# ------------------------------------------------------------------------------
def following(reference, edges):
    """Delay from each reference edge to the first edge after it."""
    delays = []
    for start in reference:
        later = edges[edges > start]
        if later.size:
            delays.append(later[0] - start)
    if not delays:
        raise ngspice.SimulationError("no output edge after an input edge")
    return np.array(delays)


def charge(time, current, start, stop):
    """Charge in coulombs carried by a branch current over [start, stop]."""
    return -measure.power_mw(time, current, 1.0, start, stop) * 1e-3 * (stop - start)


# ------------------------------------------------------------------------------
# one frequency
# ------------------------------------------------------------------------------
def characterise(env, frequency, vdd):
    period = 1 / frequency
    name = f"outbuf_{frequency / 1e6:.0f}"
    folder = Path(env["SIGNOFF_DIR"])
    _, cpu = ngspice.run(deck(env, frequency), name, folder)
    plot = rawfile.last(folder / "outbuf.raw")
    (folder / "outbuf.raw").rename(folder / f"{name}.raw")

    time = plot.time
    begin = SETTLE * period
    differential = plot["v(inp)"] - plot["v(inn)"]
    input_up = measure.crossings(time, differential, 0, "rise")
    input_down = measure.crossings(time, differential, 0, "fall")
    out_up = measure.crossings(time, plot["v(out)"], vdd / 2, "rise")
    out_down = measure.crossings(time, plot["v(out)"], vdd / 2, "fall")
    input_up, input_down = input_up[input_up > begin], input_down[input_down > begin]
    out_up, out_down = out_up[out_up > begin], out_down[out_down > begin]
    if min(len(input_up), len(out_up), len(out_down)) < 3:
        raise ngspice.SimulationError(f"{name}: output does not toggle")

    rise = following(input_up, out_up).mean()
    fall = following(input_down, out_down).mean()
    high = following(out_up, out_down).mean()
    duty = 100 * high / period

    # one whole number of cycles from the first rising input edge after settling
    start = input_up[0] - period / 4
    stop = start + (CYCLES - SETTLE - 2) * period
    supply = measure.power_mw(time, plot["i(vdd)"], vdd, start, stop) * 1e-3

    # input charge over a rising half cycle of each input
    swing = 0.9 * vdd
    cin_p = -charge(time, plot["i(vp)"], input_up[0] - EDGE, input_up[0] + period / 2 - EDGE) / swing
    cin_n = -charge(time, plot["i(vn)"], input_down[0] - EDGE, input_down[0] + period / 2 - EDGE) / swing
    return {"delay_rise_ps": rise * 1e12, "delay_fall_ps": fall * 1e12, "duty_pct": duty,
            "power_uw": supply * 1e6, "cin_ff": max(cin_p, cin_n) * 1e15,
            "cin_p_ff": cin_p * 1e15, "cin_n_ff": cin_n * 1e15}, cpu


def main():
    env = ngspice.environment()
    vdd = env["vdd"]
    total = 0.0
    for frequency in FREQUENCIES:
        result, cpu = characterise(env, frequency, vdd)
        total += cpu
        suffix = "" if frequency == FREQUENCIES[0] else f"_{frequency / 1e6:.0f}"
        for key, value in result.items():
            if suffix and key not in ("duty_pct", "delay_rise_ps", "delay_fall_ps"):
                continue
            print(f"{key}{suffix} = {value:.4g}")
    print(f"cpu_s = {total:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
