# ------------------------------------------------------------------------------
# params.py  fitted loop parameters to and from JSON
# ------------------------------------------------------------------------------
import json
import shlex
import sys
from pathlib import Path

import numpy as np

from model.edge_model import Amplifier, Detector, Filter, Injection, Loop, Ring

BAND_CODES = 64
DAC_CODES  = 256

# Arrays that share a length within a block, and the scalars of each block.
BLOCKS = {
    "detector":    (Detector,  ("phases", "volts"),           ("null", "slope")),
    "amplifier":   (Amplifier, ("vref", "gain", "offset"),    ("low", "high")),
    "loop_filter": (Filter,    (),                            ("r1", "r2", "c", "c3")),
    "ring":        (Ring,      (),                            ("code", "vctrl", "frequency",
                                                               "kvco", "kvdd", "vdd")),
    "injection":   (Injection, ("phases", "advances"),        ("period",)),
}
LOOP_SCALARS = ("fref", "ratio", "dt", "comparator_offset")
INTEGERS     = {("ring", "code"), ("loop", "ratio")}


class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
def _scalar(value):
    return int(value) if isinstance(value, (int, np.integer)) else float(value)


def _array(values):
    return [float(value) for value in np.asarray(values, float)]


def to_dict(loop, bands, generator):
    data = {"generator": generator, "loop": {}, "bands": {}}
    for name, (_, arrays, scalars) in BLOCKS.items():
        block = getattr(loop, name)
        data["loop"][name] = {key: _array(getattr(block, key)) for key in arrays} | \
                             {key: _scalar(getattr(block, key)) for key in scalars}
    data["loop"]["dac"] = _array(loop.dac)
    data["loop"] |= {key: _scalar(getattr(loop, key)) for key in LOOP_SCALARS}
    data["bands"] = {str(int(code)): float(value) for code, value in sorted(bands.items())}
    return data


def dump(loop, bands, path, generator=None):
    """Write the loop and the measured bands (code: Hz at mid-window) as JSON.

    Without a generator the command line of this process is recorded.
    """
    if generator is None:
        generator = shlex.join(sys.argv)
    text = json.dumps(to_dict(loop, bands, generator), indent=1)
    Path(path).write_text(text + "\n")
    return Path(path)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def _take(data, key, where):
    if not isinstance(data, dict):
        raise ParameterError(f"{where} is not an object")
    if key not in data:
        raise ParameterError(f"{where} has no key {key!r}")
    return data[key]


def _number(data, key, where, integer=False):
    value = _take(data, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}.{key} is not a number")
    if integer and not isinstance(value, int):
        raise ParameterError(f"{where}.{key} is not an integer")
    return value


def _numbers(data, key, where, length=None):
    values = _take(data, key, where)
    if not isinstance(values, list) or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise ParameterError(f"{where}.{key} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ParameterError(f"{where}.{key} holds {len(values)} values, {length} expected")
    return np.array(values, float)


def _block(data, name):
    cls, arrays, scalars = BLOCKS[name]
    where = f"loop.{name}"
    section = _take(data, name, "loop")
    values, length = {}, None
    for key in arrays:
        values[key] = _numbers(section, key, where, length)
        length = len(values[key])
    for key in scalars:
        values[key] = _number(section, key, where, (name, key) in INTEGERS)
    try:
        block = cls(**values)
    except ValueError as error:
        raise ParameterError(f"{where}: {error}") from None

    # Construction sorts and wraps the tables again, which can move the last
    # bit, so the stored tables replace them.
    for key in arrays:
        setattr(block, key, values[key])
    return block


def from_dict(data):
    loop_data = _take(data, "loop", "parameter file")
    blocks = {name: _block(loop_data, name) for name in BLOCKS}
    scalars = {key: _number(loop_data, key, "loop", ("loop", key) in INTEGERS)
               for key in LOOP_SCALARS}
    loop = Loop(**blocks, dac=_numbers(loop_data, "dac", "loop", DAC_CODES), **scalars)

    bands = _take(data, "bands", "parameter file")
    if not isinstance(bands, dict) or not bands:
        raise ParameterError("bands is not a non-empty object")
    measured = {}
    for code, value in bands.items():
        if not code.isdigit() or not 0 <= int(code) < BAND_CODES:
            raise ParameterError(f"band code {code!r} is not 0 to {BAND_CODES - 1}")
        measured[int(code)] = float(_number(bands, code, "bands"))
    generator = _take(data, "generator", "parameter file")
    return {"loop": loop, "bands": dict(sorted(measured.items())), "generator": generator}


def load(path):
    """Parameters written by dump: a dict with "loop", "bands" and "generator"."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not complete JSON ({error})") from None
    try:
        return from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def same(first, second):
    """True when two loops hold exactly the same fitted values."""
    return to_dict(first, {}, "") == to_dict(second, {}, "")

