# ------------------------------------------------------------------------------
# mismatch.py  Pelgrom estimates and seeded mismatch samples
# ------------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy as np

GLOBALS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.tech/combined/continuous/models_global.spice"
MINIMUM_SAMPLES = 10


class MismatchError(ValueError):
    pass


# ------------------------------------------------------------------------------
# matching constants
# ------------------------------------------------------------------------------
def coefficients(path=GLOBALS):
    """The kit's sw_mm_* matching constants, in V um for thresholds and um for resistors."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"no model file {path}")
    found = {}
    for name, value in re.findall(r"^\+\s*sw_mm_(\w+)\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M):
        found[name] = float(value)
    if not found:
        raise MismatchError(f"no sw_mm_ matching constants in {path}")
    return found


def coefficient(table, name):
    if name not in table:
        raise MismatchError(f"no matching constant sw_mm_{name}")
    return table[name]


def nfet_01v8_scale(width, length):
    """Geometry factor that the kit's nfet_01v8 card applies to its threshold shift."""
    return ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
            * (0.001 * 56 / (width * length) + 0.999))


# ------------------------------------------------------------------------------
# Pelgrom terms
# ------------------------------------------------------------------------------
def single_sigma(constant, width, length, mult=1, scale=1.0):
    """Sigma of one device: constant / sqrt(W L mult)."""
    for name, value in (("constant", constant), ("width", width), ("length", length), ("mult", mult)):
        if not value > 0:
            raise MismatchError(f"{name} must be positive, got {value}")
    return scale * constant / math.sqrt(width * length * mult)


def pair_sigma(constant, width, length, mult=1, scale=1.0):
    """Sigma of the difference between two equal devices."""
    return math.sqrt(2) * single_sigma(constant, width, length, mult, scale)


def combine(terms):
    """Root sum of squares of independent sigmas, given as a name to value mapping."""
    values = np.array(list(terms.values()), dtype=float)
    if values.size == 0:
        raise MismatchError("no terms to combine")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MismatchError(f"terms must be finite and not negative: {dict(terms)}")
    return float(math.sqrt(np.sum(values ** 2)))


def largest(terms):
    """Name of the largest term."""
    if not terms:
        raise MismatchError("no terms")
    return max(terms, key=lambda name: terms[name])


# ------------------------------------------------------------------------------
# samples
# ------------------------------------------------------------------------------
def sample_header(text, seed):
    """Corner header with device mismatch on and the given seed."""
    if ".param MC_MM_SWITCH=0" not in text:
        raise MismatchError("header has no MC_MM_SWITCH=0 line")
    # signoff's headers end the seed line with a space
    seed_line = re.compile(r"^\.option seed=\d+[ \t]*$", re.M)
    if not seed_line.search(text):
        raise MismatchError("header has no seed option")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return seed_line.sub(f".option seed={int(seed)}", text)


def sample_sigma(values, minimum=MINIMUM_SAMPLES):
    """Sample standard deviation of at least minimum finite values."""
    values = np.asarray(values, dtype=float)
    if values.size < minimum:
        raise MismatchError(f"{values.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise MismatchError("a sample is not a number")
    return float(np.std(values, ddof=1))
