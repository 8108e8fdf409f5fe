# ------------------------------------------------------------------------------
# div8.py  divide-by-8 testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from bench.outbuf import charge
from model import measure, ngspice, rawfile

ROOT        = Path(__file__).resolve().parent.parent
MAIN        = 800e6
FREQUENCIES = (500e6, 400e6, 1100e6)
SWEEP       = (100e6, 150e6, 200e6, 250e6, 300e6, 400e6, 500e6, 800e6, 1100e6,
               1400e6, 1600e6, 1800e6, 2000e6, 2200e6, 2600e6, 3000e6)
RANGE       = (250e6, 1600e6)
STARTS      = (250e6, 800e6, 1600e6)
EDGE        = 150e-12
SOURCE_OHM  = 1000
PAD_F       = 50e-15
GILBERT_F   = 5e-15
CYCLES      = 56
SETTLE      = 16
SEED        = 1

STAGE_NODES   = ("a1", "n1", "b2", "n2", "c3", "qb")
STAGE_OUTPUTS = ("xdiv.q1", "div4", "xdiv.q3")


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def library():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def initial_state(pattern, vdd):
    """.ic line forcing every node of the three stages."""
    if pattern is None:
        return ""
    nodes = [f"xdiv.xstage{stage}.{node}" for stage in (1, 2, 3) for node in STAGE_NODES]
    nodes += list(STAGE_OUTPUTS)
    if pattern == "low":
        levels = np.zeros(len(nodes))
    elif pattern == "high":
        levels = np.ones(len(nodes))
    else:
        levels = np.random.default_rng(SEED).integers(0, 2, len(nodes))
    return ".ic " + " ".join(f"v({node})={level * vdd:g}" for node, level in zip(nodes, levels))


def deck(env, frequency, pattern):
    period = 1 / frequency
    width = period / 2 - EDGE
    step = period / 200

    # The maximum step is 5% under the print step. At exactly period/200 the
    # 250 MHz run at tt stopped on a time step too small at the clock probe.
    return f"""div8 testbench at {frequency / 1e6:.0f} MHz
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {library()}
.include {ROOT / 'spice' / 'div8.spice'}
.options method=trap

* supplies, divider on its own
vdd    vdd   0 {{vdd}}
vdiv   vddd  0 {{vdd}}
vload  vddl  0 {{vdd}}
vss    vss   0 0

* ring node pair through the stage output resistance
vp     srcp  0 pulse({{0.05*vdd}} {{0.95*vdd}} {period / 4:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
vn     srcn  0 pulse({{0.95*vdd}} {{0.05*vdd}} {period / 4:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
rp     srcp  inp {SOURCE_OHM}
rn     srcn  inn {SOURCE_OHM}

* clk0 buffer with its pad load
xclk   vdd   vss  inp inn clk outbuf
cpad   clk   0    {PAD_F:.3e}
vsense clk   clkd 0

* divider and its loads
xdiv   vddd  vss  clkd div4 div8 div8_b div8
xlogic div4  vss  vss vddl vddl logic sky130_fd_sc_hd__inv_1
cp     div8   0   {GILBERT_F:.3e}
cn     div8_b 0   {GILBERT_F:.3e}
{initial_state(pattern, env['vdd'])}

.control
set filetype=binary
tran {step:.4e} {CYCLES * period:.6e} 0 {0.95 * step:.4e}
write div8.raw v(inp) v(inn) v(clk) v(xdiv.q1) v(div4) v(div8) v(div8_b) i(vdiv) i(vsense)
.endc
.end
"""


# ------------------------------------------------------------------------------
# edge matching
# ------------------------------------------------------------------------------
def last_before(edges, moments):
    """For each moment, the latest edge before it."""
    position = np.searchsorted(edges, moments) - 1
    if np.any(position < 0):
        raise ngspice.SimulationError("an output edge has no input edge before it")
    return edges[position]


def nearest(edges, moments):
    position = np.clip(np.searchsorted(edges, moments), 1, len(edges) - 1)
    before, after = edges[position - 1], edges[position]
    return np.where(moments - before < after - moments, before, after)


# ------------------------------------------------------------------------------
# one run
# ------------------------------------------------------------------------------
def simulate(env, frequency, pattern=None):
    name = f"div8_{frequency / 1e6:.0f}" + (f"_{pattern}" if pattern else "")
    folder = Path(env["SIGNOFF_DIR"])
    _, cpu = ngspice.run(deck(env, frequency, pattern), name, folder)
    raw = folder / f"{name}.raw"
    (folder / "div8.raw").rename(raw)
    return rawfile.last(raw), cpu


def characterise(plot, frequency, vdd):
    period = 1 / frequency
    time = plot.time
    begin = SETTLE * period
    half = vdd / 2

    def edges(vector, rising=True, level=half):
        found = measure.crossings(time, plot[vector], level, "rise" if rising else "fall")
        return found[found > begin]

    clk, q1, div4 = edges("v(clk)"), edges("v(xdiv.q1)"), edges("v(div4)")
    div8_up, div8_down = edges("v(div8)"), edges("v(div8)", False)
    bar_up, bar_down = edges("v(div8_b)"), edges("v(div8_b)", False)
    if min(len(div8_up), len(div8_down), len(bar_up), len(bar_down)) < 3:
        raise ngspice.SimulationError(f"{frequency / 1e6:.0f} MHz: div8 does not toggle")

    # clock edges counted between the first and last output edge
    result = {}
    clock_period = np.diff(clk).mean()
    for key, output in (("ratio8", div8_up), ("ratio4", div4)):
        counted = np.count_nonzero((clk >= output[0]) & (clk < output[-1]))
        result[key] = counted / (len(output) - 1)

    # trace each div8 rise back through the ripple to the clock edge that caused it
    cause = last_before(clk, last_before(q1, last_before(div4, div8_up[1:])))
    result["delay_clk_div8_ps"] = 1e12 * (div8_up[1:] - cause).mean()
    differential = plot["v(inp)"] - plot["v(inn)"]
    ring = measure.crossings(time, differential, 0, "rise")
    ring_cause = last_before(ring, cause)
    result["delay_ring_div8_ps"] = 1e12 * (div8_up[1:] - ring_cause).mean()

    # complementary pair at the Gilbert gates
    skew_up = div8_up - nearest(bar_down, div8_up)
    skew_down = div8_down - nearest(bar_up, div8_down)
    result["skew_rise_ps"] = 1e12 * skew_up.mean()
    result["skew_fall_ps"] = 1e12 * skew_down.mean()
    result["skew_ps"] = 1e12 * max(np.abs(skew_up).max(), np.abs(skew_down).max())
    high = nearest(div8_down, div8_up + 4 * clock_period) - div8_up
    result["duty8_pct"] = 100 * high.mean() / (8 * clock_period)

    start = div8_up[0]
    stop = div8_up[-1]
    result["power_uw"] = 1e3 * measure.power_mw(time, plot["i(vdiv)"], vdd, start, stop)

    # clock pin charge per rising edge, even and odd edges see the two stored states
    falls = edges("v(clk)", False)
    caps = []
    for rise in clk[1:-1]:
        low = falls[falls < rise][-1]
        caps.append(charge(time, plot["i(vsense)"], (low + rise) / 2, rise + period / 4) / vdd)
    caps = np.array(caps) * 1e15
    result["clk_cap_ff"] = caps.mean()
    result["clk_cap_diff_ff"] = abs(caps[0::2].mean() - caps[1::2].mean())
    return result


def divides(plot, frequency, vdd):
    """True where div8 and div4 count exactly 8 and 4 input cycles."""
    try:
        result = characterise(plot, frequency, vdd)
    except ngspice.SimulationError:
        return False
    return round(result["ratio8"], 3) == 8 and round(result["ratio4"], 3) == 4


def span(frequencies, correct, centre):
    """Lowest and highest frequency of the unbroken correct run about centre."""
    order = sorted(frequencies)
    index = order.index(centre)
    if not correct[centre]:
        raise ngspice.SimulationError(f"div8 does not divide at {centre / 1e6:.0f} MHz")
    low = high = index
    while low > 0 and correct[order[low - 1]]:
        low -= 1
    while high < len(order) - 1 and correct[order[high + 1]]:
        high += 1
    return order[low], order[high]


def report(result, suffix="", keys=None):
    for key, value in result.items():
        if keys is None or key in keys:
            print(f"{key}{suffix} = {value:.5g}")


def main():
    env = ngspice.environment()
    vdd = env["vdd"]
    total = 0.0

    plot, cpu = simulate(env, MAIN)
    total += cpu
    report(characterise(plot, MAIN, vdd))

    # input frequency sweep
    correct = {MAIN: divides(plot, MAIN, vdd)}
    for frequency in SWEEP:
        if frequency == MAIN:
            continue
        plot, cpu = simulate(env, frequency)
        total += cpu
        correct[frequency] = divides(plot, frequency, vdd)
        print(f"# {frequency / 1e6:6.0f} MHz  {'divides' if correct[frequency] else 'fails'}")
        if frequency in FREQUENCIES and correct[frequency]:
            report(characterise(plot, frequency, vdd), f"_{frequency / 1e6:.0f}",
                   ("ratio8", "ratio4", "delay_clk_div8_ps", "skew_ps", "power_uw"))
    lowest, highest = span(SWEEP, correct, MAIN)
    print(f"f_lowest_mhz = {lowest / 1e6:.0f}")
    print(f"f_highest_mhz = {highest / 1e6:.0f}")
    print(f"covers_range = {int(lowest <= RANGE[0] and highest >= RANGE[1])}")

    # start-up from forced internal states at both ends of the range
    for frequency in STARTS:
        for pattern in ("low", "high", "random"):
            plot, cpu = simulate(env, frequency, pattern)
            total += cpu
            report(characterise(plot, frequency, vdd), f"_{frequency / 1e6:.0f}_{pattern}", ("ratio8",))

    print(f"cpu_s = {total:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"div8 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
