# ------------------------------------------------------------------------------
# plots.py  datasheet plots from bench run folders
# ------------------------------------------------------------------------------
"""Write doc/plots/*.png from the runs left in build/.

tuning.png comes from the ring bench (make bench BLOCK=ring CORNER=...), and
lock.png from the final run of the loop bench (make loop CORNER=tt). Each plot
names its run in its title.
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


def tuning():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        path = ROOT / "build" / "bench" / "ring" / corner / "band_table.csv"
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
    figure.savefig(OUT / "tuning.png")


def lock(folder):
    plot = rawfile.last(folder / "loop.raw")
    t = plot.time
    ref = measure.crossings(t, plot["v(refclk)"], 0.9, "rise")
    clk = measure.crossings(t, plot["v(clk0)"], 0.9, "rise")
    times, errors = measure.tie(ref, clk, loopcheck.RATIO)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.plot(times * 1e9, errors * 1e12, ".", markersize=1.5)
    top.set_ylabel("clk0 TIE (ps)")
    top.set_title("Loop run at tt, measured link, schematic (not settled)", fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(t * 1e9, plot["v(vctrl)"] * 1e3, linewidth=0.6, label="vctrl")
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time in the final link (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "lock.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    tuning()
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "bench" / "loop" / "tt" / "final"
    lock(folder)


if __name__ == "__main__":
    main()
