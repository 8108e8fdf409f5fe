# ------------------------------------------------------------------------------
# test_params.py  loop parameter files written and read back
# ------------------------------------------------------------------------------
import json
from dataclasses import fields

import numpy as np
import pytest

from model import params
from model.edge_model import Amplifier, Detector, Filter, Injection, Loop, Ring, State

BLOCKS = ("detector", "amplifier", "loop_filter", "ring", "injection")


def awkward_loop():
    """Values with full mantissas, tables out of order and a wrapped detector phase."""
    random = np.random.default_rng(11)
    lags = random.uniform(-3.2, 3.2, 17)
    return Loop(detector=Detector(phases=lags, volts=np.sin(lags) * 0.3127, null=1.6614938,
                                  slope=0.29691),
                amplifier=Amplifier(vref=np.array([0.6390873, 0.9057123, 1.1723411]),
                                    gain=np.array([2.81, 2.7919, 2.7004]),
                                    offset=np.array([1.7e-3, -2.2e-4, 3.01e-3]),
                                    low=0.1123, high=1.6871),
                loop_filter=Filter(r1=485.83e3, r2=18.6714e3, c=19.73e-12, c3=0.4817e-12),
                ring=Ring(code=np.int64(13), vctrl=np.float64(0.90317), frequency=801.37e6,
                          kvco=173.81e6, kvdd=97.3e6, vdd=1.8),
                injection=Injection(phases=random.uniform(0, 1, 24),
                                    advances=random.normal(0, 20e-12, 24), period=1.2479e-9),
                dac=np.linspace(0.5506, 1.2505, 256) + random.normal(0, 1e-5, 256),
                fref=100e6, ratio=8, dt=21.37e-12, comparator_offset=-1.3e-3)


BANDS = {np.int64(13): np.float64(801.2e6), 0: 1.2391e9, 63: 503.7e6, 8: 952.1e6}


@pytest.fixture
def written(tmp_path):
    loop = awkward_loop()
    path = params.dump(loop, BANDS, tmp_path / "loop_params.json", "model bench, corner tt")
    return loop, path


def test_every_field_round_trips_exactly(written):
    loop, path = written
    loaded = params.load(path)
    again = loaded["loop"]
    for name in BLOCKS:
        block, copy = getattr(loop, name), getattr(again, name)
        for item in fields(block):
            if item.name.startswith("_"):
                continue
            original, read = getattr(block, item.name), getattr(copy, item.name)
            if isinstance(original, np.ndarray):
                assert read.dtype == float and np.array_equal(original, read), item.name
            else:
                assert read == original and type(read) in (int, float), item.name
    for name in ("fref", "ratio", "dt", "comparator_offset"):
        assert getattr(again, name) == getattr(loop, name)
    assert np.array_equal(again.dac, loop.dac)
    assert params.same(loop, again)
    assert again.psi_null == loop.psi_null


def test_bands_and_generator(written):
    _, path = written
    loaded = params.load(path)
    assert loaded["bands"] == {0: 1.2391e9, 8: 952.1e6, 13: 801.2e6, 63: 503.7e6}
    assert list(loaded["bands"]) == [0, 8, 13, 63]
    assert loaded["generator"] == "model bench, corner tt"


def test_loaded_loop_runs_as_the_original(written):
    loop, path = written
    again = params.load(path)["loop"]
    here = there = State(psi=loop.psi_null + 0.1, vctrl=0.9, node=0.89, code=128)
    for _ in range(20):
        here, there = loop.cycle(here), again.cycle(there)
        assert there == here


def test_second_dump_is_identical(written, tmp_path):
    _, path = written
    loaded = params.load(path)
    copy = params.dump(loaded["loop"], loaded["bands"], tmp_path / "copy.json",
                       loaded["generator"])
    assert copy.read_text() == path.read_text()


def test_generator_defaults_to_the_command(tmp_path):
    path = params.dump(awkward_loop(), BANDS, tmp_path / "loop.json")
    assert params.load(path)["generator"]


# ------------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------------
def edited(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="no parameter file"):
        params.load(tmp_path / "absent.json")


@pytest.mark.parametrize("keep", [0, 1, 100, -2])
def test_truncated_file_fails(written, keep):
    _, path = written
    text = path.read_text()
    path.write_text(text[:keep] if keep >= 0 else text[:keep - 1])
    with pytest.raises(params.ParameterError, match="not complete JSON"):
        params.load(path)


@pytest.mark.parametrize("section, key", [
    ("loop", "fref"), ("loop", "dac"), ("loop", "injection"), ("detector", "null"),
    ("amplifier", "offset"), ("loop_filter", "c3"), ("ring", "kvco"), ("injection", "period"),
    (None, "bands"), (None, "generator")])
def test_missing_key_fails(written, section, key):
    _, path = written

    def drop(data):
        target = data if section is None else data["loop"] if section == "loop" else \
            data["loop"][section]
        del target[key]

    edited(path, drop)
    with pytest.raises(params.ParameterError, match=repr(key)):
        params.load(path)


@pytest.mark.parametrize("section, key", [
    ("detector", "volts"), ("detector", "phases"), ("amplifier", "gain"),
    ("injection", "advances"), (None, "dac")])
@pytest.mark.parametrize("change", [-1, 1])
def test_wrong_array_length_fails(written, section, key, change):
    _, path = written

    def resize(data):
        target = data["loop"] if section is None else data["loop"][section]
        target[key] = target[key][:change] if change < 0 else target[key] + [0.5]

    edited(path, resize)
    with pytest.raises(params.ParameterError, match="holds"):
        params.load(path)


def test_text_for_a_number_fails(written):
    _, path = written
    edited(path, lambda data: data["loop"]["ring"].update(kvco="173.8e6"))
    with pytest.raises(params.ParameterError, match="kvco"):
        params.load(path)


def test_band_code_out_of_range_fails(written):
    _, path = written
    edited(path, lambda data: data["bands"].update({"64": 4e8}))
    with pytest.raises(params.ParameterError, match="64"):
        params.load(path)


# ------------------------------------------------------------------------------
# Design plants written by the logic bench
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["design", "design_slow", "design_fast"])
def test_design_plant_file(name, tmp_path):
    from bench.logic import DESIGN, write_plants

    loaded = params.load(write_plants(tmp_path)[name])
    loop, bands = loaded["loop"], loaded["bands"]
    assert loaded["generator"].endswith(f"design plant {name}")
    assert {0, 63, loop.ring.code} <= set(bands)
    assert all(np.diff([bands[code] for code in sorted(bands)]) < 0)
    assert bands[0] > loop.ratio * loop.fref > bands[63]
    assert abs(loop.error(loop.ring.vctrl)) < DESIGN["top_step"] / 2
    assert len(loop.dac) == 256 and np.all(np.diff(loop.dac) > 0)
