# ------------------------------------------------------------------------------
# rawfile.py  ngspice raw file reader
# ------------------------------------------------------------------------------
"""Read the plots of an ngspice raw file, binary or ASCII, real or complex.

Every fault in the file (missing, cut short, garbled header or data, values
that are not finite) raises RawFileError with the path and the place.
"""
import re
from pathlib import Path

import numpy as np

INTEGER = re.compile(r"^\s*(\d+)\s*$")


class RawFileError(ValueError):
    pass


class Plot:
    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data
        self._index = {key.lower(): column for column, key in enumerate(names)}

    def __contains__(self, key):
        return key.lower() in self._index

    def __getitem__(self, key):
        try:
            return self.data[:, self._index[key.lower()]]
        except KeyError:
            shown = ", ".join(self.names[:12]) + (", ..." if len(self.names) > 12 else "")
            raise KeyError(f"no vector {key!r} in plot {self.name!r} (has {shown})") from None

    def __len__(self):
        return self.data.shape[0]

    @property
    def time(self):
        return self.data[:, 0].real if np.iscomplexobj(self.data) else self.data[:, 0]


# ------------------------------------------------------------------------------
# header
# ------------------------------------------------------------------------------
def _line(blob, position, path, what):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: cut short in the header ({what})")
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(fields, key, path, plot):
    if key not in fields:
        raise RawFileError(f"{path}: plot {plot} header has no '{key}' line")
    match = INTEGER.match(fields[key])
    if not match:
        raise RawFileError(f"{path}: plot {plot} header has '{key}: {fields[key]}', not a count")
    return int(match.group(1))


def _header(blob, position, path, plot):
    if not blob.startswith(b"Title:", position):
        raise RawFileError(f"{path}: plot {plot} does not begin with a Title line")

    fields = {}
    names = []
    while True:
        line, position = _line(blob, position, path, "no Binary or Values line")
        if line in ("Binary:", "Values:"):
            kind = line[:-1]
            break
        if line.startswith("Variables:"):
            count = _count(fields, "No. Variables", path, plot)
            for index in range(count):
                text, position = _line(blob, position, path, f"variable {index} of {count}")
                parts = text.split()
                if len(parts) < 3 or parts[0] != str(index):
                    raise RawFileError(f"{path}: plot {plot} has a garbled variable line {text!r}")
                names.append(parts[1])
            continue
        if ":" not in line:
            raise RawFileError(f"{path}: plot {plot} has a garbled header line {line[:60]!r}")
        key, value = line.split(":", 1)
        fields[key.strip()] = value.strip()

    count = _count(fields, "No. Variables", path, plot)
    points = _count(fields, "No. Points", path, plot)
    if count == 0 or len(names) != count:
        raise RawFileError(f"{path}: plot {plot} lists {len(names)} variables and declares {count}")
    if points == 0:
        raise RawFileError(f"{path}: plot {plot} holds no points")
    flags = fields.get("Flags", "real").lower().split()
    return fields.get("Plotname", ""), names, points, "complex" in flags, kind, position


# ------------------------------------------------------------------------------
# data
# ------------------------------------------------------------------------------
def _binary(blob, position, points, count, width, path, plot):
    size = points * count * width * 8
    chunk = blob[position:position + size]
    if len(chunk) != size:
        raise RawFileError(f"{path}: plot {plot} is truncated, {len(chunk)} of {size} data bytes")
    values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
    return values, position + size


def _ascii(blob, position, points, count, width, path, plot):
    # A plot's text ends at the next plot's Title line or at the end of the file.
    end = blob.find(b"\nTitle:", position)
    end = len(blob) if end < 0 else end + 1
    section = blob[position:end]
    if not section.endswith(b"\n"):
        raise RawFileError(f"{path}: plot {plot} is truncated inside its last value")

    tokens = section.decode("latin-1").split()
    stride = count + 1
    if len(tokens) != points * stride:
        raise RawFileError(f"{path}: plot {plot} is truncated or garbled, "
                           f"{len(tokens)} of {points * stride} ASCII fields")
    table = np.array(tokens, dtype=object).reshape(points, stride)
    if list(table[:, 0]) != [str(point) for point in range(points)]:
        bad = next(point for point in range(points) if table[point, 0] != str(point))
        raise RawFileError(f"{path}: plot {plot} point {bad} carries index {table[bad, 0]!r}")

    cells = table[:, 1:].ravel()
    if width == 2:
        pairs = [cell.split(",") for cell in cells]
        if any(len(pair) != 2 for pair in pairs):
            raise RawFileError(f"{path}: plot {plot} has a complex value without two parts")
        cells = [part for pair in pairs for part in pair]
    try:
        values = np.array(cells, dtype=float)
    except ValueError:
        bad = next(cell for cell in cells if not _is_number(cell))
        raise RawFileError(f"{path}: plot {plot} has a garbled value {bad!r}") from None
    return values.reshape(points, count * width), end


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# file
# ------------------------------------------------------------------------------
def read(path):
    """Every plot of the file, in order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob:
        raise RawFileError(f"{path}: empty raw file")
    if not blob.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (no Title line)")

    plots = []
    position = 0
    while position < len(blob):
        plot = len(plots)
        if plots and not blob.startswith(b"Title:", position):
            raise RawFileError(f"{path}: {len(blob) - position} bytes after plot {plot - 1} "
                               "are not a plot (data longer than its header declares?)")
        name, names, points, complex_data, kind, position = _header(blob, position, path, plot)
        width = 2 if complex_data else 1
        reader = _binary if kind == "Binary" else _ascii
        values, position = reader(blob, position, points, count=len(names), width=width,
                                  path=path, plot=plot)

        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        if not np.all(np.isfinite(values)):
            row, column = np.argwhere(~np.isfinite(values))[0]
            raise RawFileError(f"{path}: plot {plot} holds a value that is not finite "
                               f"({names[column]} at point {row})")
        plots.append(Plot(name, names, np.array(values)))

        while blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def last(path):
    """The last plot of the file, usually the transient."""
    return read(path)[-1]
