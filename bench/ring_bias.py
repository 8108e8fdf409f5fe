#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring_bias.py  ring range with the bias cell, in the core as built
# ------------------------------------------------------------------------------
"""Top and bottom of the ring's range with nring, vlo and vhi from the bias cell.

The ring bench reads the ring at the three corners with its output buffers
alone. This bench runs it at both ends of the temperature and supply ranges,
driven from the bias cell with bias_en high and loaded as raiclk_core does: the eight output buffers, the divider and its
three dummies, the div2 tap buffer, the alignment detector, the core's wire
estimates on these nets and 50 fF on each clock. The injection input and the
detector's pulse are held low by tie cells, as with inj_en low and no
reference, and the band bits come from tie cells. vctrl is held at the bias
cell's own vlo or vhi by an ideal follower, which stands in for the loop
filter, so the window is the one that the window comparator enforces at this
corner. The gate loads that wincomp and loopamp put on nbias are left out,
and the ring's 120 tail gates sit on nring alone. The whole core was tried
first, and its operating point did not converge (gmin and source stepping
failed).

Two runs are made: band 0 at vhi, which is the top of the range, and band 63
at vlo, which is its bottom. Each starts from the operating point with the
ring kicked, waits 80 ns while nring follows the ring's load, and reads the
frequency of s2p - s2n over whole periods in two consecutive windows. The
second window is the figure, and the run fails when the two differ by more
than 0.05%.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import rawfile, ring_tune  # noqa: E402
from model.ngspice import SimulationError, environment, run  # noqa: E402
from model.rawfile import RawFileError  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

LOAD     = 50e-15    # on each clock, as the loop bench loads them
# nring moves as the running ring loads the bias cell, with a time constant of
# about 20 ns (slow_cold, band 0 at vhi: 745.5 MHz at 20 ns, 738.7 at 76 ns,
# 738.1 from 150 ns to 600 ns), so the windows open after four of them
SETTLE   = 80e-9
PERIODS  = 3         # whole periods of the slowest bound in each window
STEPS    = 50        # time points a cycle of the fastest bound (ring bench's table)
DRIFT    = ring_tune.DRIFT_LIMIT

# (name, band, window end, fastest and slowest bound over every corner and
# crossing): band 0 at vhi is the top of the range and band 63 at vlo its
# bottom. The fastest bound sets the step, and the slowest the windows.
POINTS = (("top", 0, "vhi", 2.0e9, 400e6), ("bottom", 63, "vlo", 1.0e9, 150e6))
OUTPUTS = ("clk0", "clk90", "clk180", "clk270")
LOADED = ("div4", "div2", "align_late")
# raiclk_core's wire estimates on the nets in this deck
WIRES = (("div8", "4f"), ("div8_b", "4f"), ("clk0", "6f"), ("clk90", "6f"), ("clk180", "6f"),
         ("clk270", "6f"), ("nbias", "10f"), ("nring", "10f"), ("vctrl", "10f"), ("div2", "5f"),
         ("pol3", "5f"), ("align_late", "3f"))


def tie(name, level):
    """A sky130_fd_sc_hd tie cell driving one code bit or enable."""
    high, low = (name, f"{name}_unused") if level else (f"{name}_unused", name)
    return f"xtie_{name} vss vss vdd vdd {high} {low} sky130_fd_sc_hd__conb_1"


def windows(slowest):
    """Start of the first window, its end and the end of the second."""
    half = PERIODS / slowest
    return SETTLE, SETTLE + half, SETTLE + 2 * half


def deck(env, name, band, end, fastest, slowest):
    """The ring and its neighbours in the core, vctrl held at the bias cell's vlo or vhi."""
    _, _, stop = windows(slowest)
    step = 1 / (STEPS * fastest)
    lines = [
        f"raiclk ring range with the bias cell, band {band} at {end}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {STDCELLS}",
        ring_tune.ring_include(env["SIGNOFF_NETLIST"]),
        f".include {ROOT / 'spice' / 'div8.spice'}",
        "",
        "* supply",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "",
        "* band bits and enables from tie cells, injection and the detector's pulse off",
    ]
    lines += [tie(f"band{bit}", (band >> bit) & 1) for bit in range(6)]
    lines += [tie("bias_en", 1), tie("inj", 0), tie("cappulse", 0), tie("align_chop", 0)]
    lines += [
        "",
        "* bias cell, and vctrl held at the window end that it makes",
        "xbias vdd vss bias_en nbias ntail vlo vhi nring bias",
        f"efollow vctrl 0 {end} 0 1",
        "",
        "* ring and output buffers, as raiclk_core connects them",
        "xring vdd vss vctrl nring inj band0 band1 band2 band3 band4 band5",
        "+ s1p s1n s2p s2n s3p s3n s4p s4n ring",
        "xout0     vdd vss s2p s2n clk0      outbuf",
        "xout90    vdd vss s4p s4n clk90     outbuf",
        "xout180   vdd vss s2n s2p clk180    outbuf",
        "xout270   vdd vss s4n s4p clk270    outbuf",
        "xdummy1p  vdd vss s1p s1n dummy1p   outbuf",
        "xdummy1n  vdd vss s1n s1p dummy1n   outbuf",
        "xdummy3p  vdd vss s3p s3n pol3      outbuf",
        "xdummy3n  vdd vss s3n s3p dummy3n   outbuf",
        "",
        "* clock loads of the core: divider and its dummies, div2 tap, detector",
        "xdiv      vdd vss clk0 div4 div8 div8_b div8",
        "xdummy90  vdd vss clk90 dummy90     tspc_div2",
        "xdummy180 vdd vss clk180 dummy180   tspc_div2",
        "xdummy270 vdd vss clk270 dummy270   tspc_div2",
        "xtap2     dummy90 vss vss vdd vdd div2 sky130_fd_sc_hd__clkbuf_1",
        "xalign    vdd vss clk0 clk90 clk180 clk270 cappulse align_chop nbias align_late aligndet",
        "",
        "* wire estimates of the core, and the loads outside it",
    ]
    lines += [f"cw_{net} {net} vss {value}" for net, value in WIRES]
    lines += [f"cload_{output} {output} 0 {LOAD:.6g}" for output in OUTPUTS]
    lines += [f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__inv_1" for net in LOADED]
    lines += [
        "",
        "* kick, as the ring bench starts the ring",
        ".ic v(s1p)=1.0 v(s1n)=0.8",
        ".options method=trap klu",
        f".tran {step:.6g} {stop + 2 * step:.9g} 0 {step:.6g}",
        ".control",
        "run",
        "set filetype=binary",
        f"write {name}.raw v(s2p) v(s2n) v(vctrl) v(nring) v(vlo) v(vhi)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def point(env, name, band, end, fastest, slowest):
    """Settled frequency of one band at one window end, with the bias it ran at."""
    _, cpu = run(deck(env, name, band, end, fastest, slowest), name, env["SIGNOFF_DIR"])
    plot = rawfile.read(Path(env["SIGNOFF_DIR"]) / f"{name}.raw")[0]
    start, middle, stop = windows(slowest)
    _, value, drift = ring_tune.window_drift(plot.time, plot["v(s2p)"] - plot["v(s2n)"],
                                             start, middle, stop)
    late = plot.time >= start
    return {"frequency": value, "drift": drift, "cpu": cpu,
            "vctrl": float(plot["v(vctrl)"][late].mean()),
            "nring": float(plot["v(nring)"][late].mean())}


def main():
    if sys.argv[1:]:
        raise SystemExit(f"usage: ring_bias.py, not {' '.join(sys.argv[1:])}")
    env = environment()
    with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
        found = [pool.submit(point, env, *entry) for entry in POINTS]
        found = {entry[0]: job.result() for entry, job in zip(POINTS, found)}

    for name, band, *_ in POINTS:
        result = found[name]
        print(f"{name}_band = {band}")
        print(f"{name}_vctrl = {result['vctrl']:.4f}")
        print(f"{name}_nring = {result['nring']:.4f}")
        print(f"{name}_drift_pct = {100 * result['drift']:.4f}")
    print(f"fmax_mhz = {found['top']['frequency'] / 1e6:.2f}")
    print(f"fmin_mhz = {found['bottom']['frequency'] / 1e6:.2f}")
    print(f"cpu_s = {sum(result['cpu'] for result in found.values()):.1f}")

    drifting = [name for name, result in found.items() if abs(result["drift"]) > DRIFT]
    if drifting:
        raise SimulationError(", ".join(f"{name} drifts by {100 * found[name]['drift']:.3f}%"
                                        for name in drifting) +
                              f" between its windows, above {100 * DRIFT:.2f}%")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, RawFileError) as error:
        print(f"ring_bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
