# ------------------------------------------------------------------------------
# rawfile.py  ngspice raw file reader
# ------------------------------------------------------------------------------
"""Read the plots of an ngspice raw file, binary or ASCII, real or complex."""
from pathlib import Path

import numpy as np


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
            raise KeyError(f"no vector {key!r} in plot {self.name!r}") from None

    @property
    def time(self):
        return self.data[:, 0].real if np.iscomplexobj(self.data) else self.data[:, 0]


def _header(blob, start):
    fields = {}
    names = []
    position = start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError("header ends before its data section")
        line = blob[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0], position
        if line.startswith("Variables:"):
            count = int(fields.get("No. Variables", "0"))
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError("variable list is cut short")
                parts = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 3:
                    raise RawFileError(f"garbled variable line {parts!r}")
                names.append(parts[1])
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file")

    plots = []
    position = 0
    while position < len(blob):
        fields, names, kind, position = _header(blob, position)
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise RawFileError(f"{path}: header lacks its variable or point count") from None
        if count == 0 or len(names) != count:
            raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")
        complex_data = "complex" in fields.get("Flags", "")
        width = 2 if complex_data else 1

        if kind == "Binary":
            size = points * count * width * 8
            chunk = blob[position:position + size]
            if len(chunk) != size:
                raise RawFileError(f"{path}: truncated, {len(chunk)} of {size} data bytes")
            values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
            position += size
        else:
            values, position = _ascii_values(blob, position, points, count, width, path)

        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: data holds NaN or infinite values")
        plots.append(Plot(fields.get("Plotname", ""), names, np.array(values)))
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def _ascii_values(blob, position, points, count, width, path):
    text = blob[position:].decode("latin-1").split("\n")
    values = np.zeros((points, count * width))
    line = 0
    for point in range(points):
        for variable in range(count):
            while line < len(text) and not text[line].strip():
                line += 1
            if line >= len(text):
                raise RawFileError(f"{path}: truncated at point {point}")
            parts = text[line].split()
            token = parts[-1] if variable else parts[1] if len(parts) > 1 else ""
            try:
                numbers = [float(item) for item in token.split(",")]
            except ValueError:
                raise RawFileError(f"{path}: garbled value {token!r}") from None
            values[point, variable * width:(variable + 1) * width] = numbers[:width]
            line += 1
    consumed = len("\n".join(text[:line]).encode("latin-1"))
    return values, position + consumed


def last(path):
    return read(path)[-1]
