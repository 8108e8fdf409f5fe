# ------------------------------------------------------------------------------
# corner.py  model header for one corner of the limits file
# ------------------------------------------------------------------------------
"""Write the SKY130 model header that a bench includes at one corner.

The include list is the one that signoff writes into $SIGNOFF_HEADER, so a
bench run through make sees the same models as the same bench under signoff.
"""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "raiclk.limits.toml"

MODEL_FILES = [
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
]

# Crossings of the specification's ranges, run once outside CI
CROSSINGS = {
    "slow_cold":        {"name": "slow_cold",        "process": "ss", "vdd": 1.71, "temp": -40,
                         "res": "high", "cap": "high"},
    "fast_hot_low":     {"name": "fast_hot_low",     "process": "ff", "vdd": 1.71, "temp": 125,
                         "res": "low",  "cap": "low"},
    "ss_low_passives":  {"name": "ss_low_passives",  "process": "ss", "vdd": 1.71, "temp": 125,
                         "res": "low",  "cap": "low"},
    "ff_high_passives": {"name": "ff_high_passives", "process": "ff", "vdd": 1.89, "temp": -40,
                         "res": "high", "cap": "high"},
}

RESCAP = {"typ": "typical", "high": "high", "low": "low"}
PARAMS = {"typ": "nom", "high": "high", "low": "low"}


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header(name, seed=1, path=LIMITS):
    table = corners(path) | CROSSINGS
    if name not in table:
        raise KeyError(f"corner {name!r} is neither in {path.name} nor a crossing")
    corner = table[name]
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

    lines = [f"* {name}"]
    for param in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                  "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(f".param {param}")

    includes = [f"continuous/parameters_fet_{process}.spice",
                f"continuous/parameters_res_{PARAMS[res]}.spice",
                f"continuous/parameters_cap_{PARAMS[cap]}.spice"]
    includes += MODEL_FILES
    includes += [f"corners/{process}.spice",
                 f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
                 f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    lines += [f".include {combined / item}" for item in includes]

    lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n", corner


if __name__ == "__main__":
    text, _ = header(sys.argv[1])
    sys.stdout.write(text)
