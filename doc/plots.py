# ------------------------------------------------------------------------------
# plots.py  datasheet plots from bench run folders
# ------------------------------------------------------------------------------
"""Write doc/plots/*.png from the runs left in build/.

tuning.png comes from the ring bench (make bench BLOCK=ring CORNER=...),
response.png from the prc bench (make bench BLOCK=prc CORNER=...), lock.png
from the measured run of the loop bench (make loop CORNER=tt) and step.png
from the reference step at the end of the same run. Each plot names its run in its
title. Plot names given on the command line write those plots only.
doc/datasheet.py calls the same functions with the run folders it was given.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loopcheck, measure, rawfile  # noqa: E402

OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss", "ff")


def bench_folders(bench):
    return {corner: ROOT / "build" / "bench" / bench / corner for corner in CORNERS}


def tuning(folders, out=OUT):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, folder in folders.items():
        path = folder / "band_table.csv"
        table = np.loadtxt(path, delimiter=",", skiprows=1)
        line, = axis.plot(table[:, 0], table[:, 2], label=f"{corner}, vctrl at v_hi")
        axis.plot(table[:, 0], table[:, 1], "--", color=line.get_color(),
                  label=f"{corner}, vctrl at v_lo")
    axis.axhspan(500, 800, color="0.9")
    axis.set_xlabel("band code")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title("Band table, ring bench, schematic", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


def response(folders, out=OUT):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, folder in folders.items():
        for point, style in (("800", "-o"), ("500", "--s")):
            path = folder / f"prc_{point}.csv"
            table = np.loadtxt(path, delimiter=",", skiprows=1)
            order = np.argsort(table[:, 0] % 0.5)
            axis.plot(table[order, 0] % 0.5, table[order, 2], style, markersize=3,
                      label=f"{corner}, {point} MHz point")
    axis.axhline(0, color="0.5", linewidth=0.8)
    axis.set_xlabel("pulse centre after the s2p - s2n crossing (ring periods, folded)")
    axis.set_ylabel("advance per pulse (ps)")
    axis.set_title("Injection phase response, prc bench, schematic", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "response.png")


def lock(folder, out=OUT):
    plot = rawfile.last(folder / "loop.raw")
    t = plot.time
    ref = measure.crossings(t, plot["v(refclk)"], 0.9, "rise")
    clk = measure.crossings(t, plot["v(clk0)"], 0.9, "rise")
    times, errors = measure.tie(ref, clk, loopcheck.RATIO)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.plot(times * 1e9, errors * 1e12, ".", markersize=1.5)
    top.set_ylabel("clk0 TIE (ps)")
    top.set_title("Loop bench at tt, settling run (fitted ring and dividers), schematic",
                  fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(t * 1e9, plot["v(vctrl)"] * 1e3, linewidth=0.6, label="vctrl")
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time in the settling run (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "lock.png")


def step(path, out=OUT):
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[0] < 30 or table.shape[1] != 5:
        raise SystemExit(f"{path}: {table.shape[0]} cycles of {table.shape[1]} columns, "
                         "30 cycles of 5 needed")
    cycle = table[:, 0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.plot(cycle, table[:, 1], "o", markersize=3, label="settling run")
    top.plot(cycle, table[:, 2], "-", linewidth=1.0, label="model")
    top.set_ylabel("ring delay (ps)")
    top.set_title("Reference 60 ps earlier, make loop CORNER=tt, settling run and model",
                  fontsize=10)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(cycle, table[:, 3], "o", markersize=3, label="settling run")
    bottom.plot(cycle, table[:, 4], "-", linewidth=1.0, label="model")
    bottom.set_ylabel("vctrl change (mV)")
    bottom.set_xlabel("reference cycles after the step")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "step.png")


PLOTS = {
    "tuning":   lambda: tuning(bench_folders("ring")),
    "response": lambda: response(bench_folders("prc")),
    "lock":     lambda: lock(ROOT / "build" / "bench" / "loop" / "tt" / "final"),
    "step":     lambda: step(ROOT / "build" / "bench" / "step" / "tt" / "step_response.csv"),
}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    names = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise SystemExit(f"no plot named {', '.join(unknown)}; plots: {', '.join(PLOTS)}")
    for name in names:
        PLOTS[name]()


if __name__ == "__main__":
    main()
