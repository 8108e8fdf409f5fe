# ------------------------------------------------------------------------------
# test_rawfile.py  raw file reader on real ngspice output
# ------------------------------------------------------------------------------
import math
import re
import struct
from pathlib import Path

import numpy as np
import pytest

from model import ngspice, rawfile
from model.rawfile import RawFileError

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e-9
R1 = 1e3


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    ngspice.run((CASES / "rc_step.spice").read_text(), "rc_step", folder)
    return folder


def damaged(runs, tmp_path, name, change):
    blob = (runs / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(change(blob))
    return path


# ------------------------------------------------------------------------------
# good files
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_rc_step_at_tau(runs, name):
    plot = rawfile.last(runs / name)
    assert plot.name == "Transient Analysis"
    assert plot.names == ["time", "v(out)", "v(in)", "i(vstep)"]

    # The 1 ps input ramp delays the response by 0.5 ps, about 0.2 mV at tau
    out = np.interp(TAU, plot.time, plot["v(out)"])
    assert out == pytest.approx(1 - math.exp(-1), abs=1e-3)

    # The source delivers current, so ngspice reports it negative
    current = np.interp(TAU, plot.time, plot["I(VSTEP)"])
    assert current == pytest.approx(-math.exp(-1) / R1, abs=1e-6)
    assert plot["v(in)"][-1] == pytest.approx(1.0, abs=1e-12)


def test_ascii_equals_binary(runs):
    binary = rawfile.last(runs / "rc_binary.raw")
    text = rawfile.last(runs / "rc_ascii.raw")
    assert binary.data.shape == text.data.shape
    np.testing.assert_allclose(text.data, binary.data, rtol=1e-14, atol=1e-20)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_rc_ac_at_corner_frequency(runs, name):
    plot = rawfile.last(runs / name)
    assert plot.name == "AC Analysis"
    frequency = plot.time
    assert frequency.size == 3
    np.testing.assert_allclose(plot["v(out)"], 1 / (1 + 2j * np.pi * frequency * TAU), rtol=1e-6)

    corner = np.argmin(abs(frequency - 1 / (2 * np.pi * TAU)))
    assert frequency[corner] == pytest.approx(1 / (2 * np.pi * TAU), rel=1e-6)
    assert np.angle(plot["v(out)"][corner], deg=True) == pytest.approx(-45, abs=1e-4)


def test_two_plots_in_one_file(runs):
    plots = rawfile.read(runs / "rc_two_plots.raw")
    assert [plot.name for plot in plots] == ["Operating Point", "Transient Analysis"]
    assert len(plots[0]) == 1
    assert len(plots[1]) == len(rawfile.last(runs / "rc_binary.raw"))


def test_unknown_vector_names_the_plot(runs):
    plot = rawfile.last(runs / "rc_binary.raw")
    with pytest.raises(KeyError, match=r"v\(nowhere\).*has time, v\(out\)"):
        plot["v(nowhere)"]


# ------------------------------------------------------------------------------
# damaged files
# ------------------------------------------------------------------------------
def data_start(blob, marker):
    return blob.index(marker) + len(marker)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty raw file"):
        rawfile.read(path)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_cut_in_header(runs, tmp_path, name):
    path = damaged(runs, tmp_path, name, lambda blob: blob[:blob.index(b"Variables:") + 30])
    with pytest.raises(RawFileError, match="cut short in the header"):
        rawfile.read(path)


def test_cut_in_binary_data(runs, tmp_path):
    path = damaged(runs, tmp_path, "rc_binary.raw", lambda blob: blob[:-100])
    with pytest.raises(RawFileError, match=r"truncated, \d+ of \d+ data bytes"):
        rawfile.read(path)


def test_cut_in_ascii_value(runs, tmp_path):
    path = damaged(runs, tmp_path, "rc_ascii.raw", lambda blob: blob[:-12])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)


def test_cut_at_ascii_line_end(runs, tmp_path):
    def cut(blob):
        end = blob.rindex(b"\n", 0, len(blob) - 200)
        return blob[:end + 1]

    path = damaged(runs, tmp_path, "rc_ascii.raw", cut)
    with pytest.raises(RawFileError, match="truncated or garbled"):
        rawfile.read(path)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("old, new, message", [
    (rb"^Title:", b"Tilte:", "not an ngspice raw file"),
    (rb"No\. Points: *\d+", b"No. Points: many", "not a count"),
    (rb"No\. Variables: *\d+", b"No. Variables: 5", "garbled variable line"),
    (rb"\t2\tv\(in\)\tvoltage", b"\t7\tv(in)\tvoltage", "garbled variable line"),
    (rb"Flags: real\n", b"Flags real\n", "garbled header line"),
    (rb"No\. Points: *\d+\n", b"", "no 'No. Points' line"),
])
def test_garbled_header(runs, tmp_path, name, old, new, message):
    def garble(blob):
        changed, count = re.subn(old, new, blob, count=1, flags=re.MULTILINE)
        assert count == 1
        return changed

    path = damaged(runs, tmp_path, name, garble)
    with pytest.raises(RawFileError, match=message):
        rawfile.read(path)


def test_binary_longer_than_declared(runs, tmp_path):
    def shorten(blob):
        points = int(re.search(rb"No\. Points: *(\d+)", blob).group(1))
        return re.sub(rb"No\. Points: *\d+", b"No. Points: %d" % (points - 1), blob, count=1)

    path = damaged(runs, tmp_path, "rc_binary.raw", shorten)
    with pytest.raises(RawFileError, match="bytes after plot 0 are not a plot"):
        rawfile.read(path)


def test_ascii_point_index_out_of_order(runs, tmp_path):
    path = damaged(runs, tmp_path, "rc_ascii.raw",
                   lambda blob: blob.replace(b"\n 5\t", b"\n 6\t", 1))
    with pytest.raises(RawFileError, match="point 5 carries index '6'"):
        rawfile.read(path)


def test_ascii_garbled_value(runs, tmp_path):
    def garble(blob):
        start = data_start(blob, b"Values:\n")
        return blob[:start] + blob[start:].replace(b"e+00\n", b"e+0x\n", 1)

    path = damaged(runs, tmp_path, "rc_ascii.raw", garble)
    with pytest.raises(RawFileError, match="garbled value"):
        rawfile.read(path)


def test_binary_nan(runs, tmp_path):
    def poison(blob):
        offset = data_start(blob, b"Binary:\n") + 8 * (4 * 10 + 1)
        return blob[:offset] + struct.pack("<d", float("nan")) + blob[offset + 8:]

    path = damaged(runs, tmp_path, "rc_binary.raw", poison)
    with pytest.raises(RawFileError, match=r"not finite \(v\(out\) at point 10\)"):
        rawfile.read(path)


def test_ascii_nan(runs, tmp_path):
    def poison(blob):
        point = blob.index(b"\n 3\t", data_start(blob, b"Values:\n")) + 1
        line = blob.index(b"\n", point) + 1
        end = blob.index(b"\n", line)
        return blob[:line] + b"\tnan" + blob[end:]

    path = damaged(runs, tmp_path, "rc_ascii.raw", poison)
    with pytest.raises(RawFileError, match=r"not finite \(v\(out\) at point 3\)"):
        rawfile.read(path)
