# ------------------------------------------------------------------------------
# loop_behavioural.py  run and judge the behavioural loop deck
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

from model import loopcheck, ngspice

ROOT = Path(__file__).resolve().parent.parent
WINDOW = (2.0e-6, 2.8e-6)


def main():
    folder = ROOT / "build" / "loop_behavioural"
    deck = (ROOT / "bench" / "loop_behavioural.spice").read_text()
    deck = deck.replace(".tran 6.25p 3u 0 6.25p", ".tran 6.25p 2.85u 0 6.25p")
    _, cpu = ngspice.run(deck, "loop_behavioural", folder)
    figures, details = loopcheck.analyse(folder / "loop_behavioural.raw", *WINDOW, vdd=1.8)
    figures["cpu_s"] = cpu
    loopcheck.print_figures(figures)
    return 0 if figures["locked"] == 1 else 1


if __name__ == "__main__":
    sys.exit(main())
