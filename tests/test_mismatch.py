# ------------------------------------------------------------------------------
# test_mismatch.py  Pelgrom terms and mismatch sample set-up
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import mismatch

EXCERPT = """* matching constants
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq Poly resistor
"""

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1
.temp 27
"""


@pytest.fixture
def models(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(EXCERPT)
    return path


# constants
def test_constants_read_from_the_model_file(models):
    table = mismatch.coefficients(models)
    assert table["vth0_sky130_fd_pr__nfet_01v8"] == pytest.approx(3.356e-3)
    assert table["vth0_sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(1.089e-2)
    assert table["sky130_fd_pr__res_high_po"] == pytest.approx(2.06e-2)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no model file"):
        mismatch.coefficients(tmp_path / "absent.spice")


def test_file_without_constants_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".param\n+ sw_vth0 = 0.1\n")
    with pytest.raises(mismatch.MismatchError, match="no sw_mm_"):
        mismatch.coefficients(path)


def test_unknown_constant_fails(models):
    with pytest.raises(mismatch.MismatchError, match="pfet_01v8_hvt"):
        mismatch.coefficient(mismatch.coefficients(models), "vth0_sky130_fd_pr__pfet_01v8_hvt")


def test_kit_file_holds_the_three_constants_in_use():
    table = mismatch.coefficients()
    for name in ("vth0_sky130_fd_pr__nfet_01v8", "vth0_sky130_fd_pr__pfet_01v8_lvt",
                 "sky130_fd_pr__res_high_po"):
        assert mismatch.coefficient(table, name) > 0


# Pelgrom terms
def test_single_device_sigma_is_constant_over_root_area():
    assert mismatch.single_sigma(3.356e-3, 1, 1) == pytest.approx(3.356e-3)
    assert mismatch.single_sigma(3.356e-3, 4, 1) == pytest.approx(1.678e-3)
    assert mismatch.single_sigma(3.356e-3, 2, 1, mult=2) == pytest.approx(1.678e-3)


def test_pair_sigma_is_root_two_of_one_device():
    one = mismatch.single_sigma(1.089e-2, 8, 2)
    assert mismatch.pair_sigma(1.089e-2, 8, 2) == pytest.approx(math.sqrt(2) * one)
    assert mismatch.pair_sigma(1.089e-2, 8, 2) != pytest.approx(2 * one)


def test_nfet_scale_for_large_and_short_devices():
    assert mismatch.nfet_01v8_scale(100, 100) == pytest.approx(0.956, abs=0.005)
    assert mismatch.nfet_01v8_scale(2, 0.15) == pytest.approx(1.829, abs=0.002)


@pytest.mark.parametrize("width, length", [(0, 1), (1, -1)])
def test_non_positive_size_fails(width, length):
    with pytest.raises(mismatch.MismatchError):
        mismatch.single_sigma(3.356e-3, width, length)


def test_combine_is_root_sum_of_squares_in_both_orders():
    assert mismatch.combine({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    assert mismatch.combine({"b": 4.0, "a": 3.0}) == pytest.approx(5.0)
    assert mismatch.largest({"a": 3.0, "b": 4.0}) == "b"
    assert mismatch.largest({"b": 4.0, "a": 3.0}) == "b"


@pytest.mark.parametrize("terms", [{}, {"a": -1.0}, {"a": float("nan")}])
def test_combine_rejects_empty_and_bad_terms(terms):
    with pytest.raises(mismatch.MismatchError):
        mismatch.combine(terms)


# samples
def test_sample_header_turns_mismatch_on_with_the_seed():
    text = mismatch.sample_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_MM_SWITCH=0" not in text
    assert ".option seed=17" in text
    assert ".option seed=1\n" not in text


def test_sample_header_takes_a_seed_line_with_a_trailing_space():
    text = mismatch.sample_header(HEADER.replace(".option seed=1\n", ".option seed=1 \n"), 23)
    assert ".option seed=23\n" in text
    assert ".option seed=1 " not in text


def test_sample_header_without_the_switch_fails():
    with pytest.raises(mismatch.MismatchError, match="MC_MM_SWITCH"):
        mismatch.sample_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 3)


def test_sample_header_without_a_seed_fails():
    with pytest.raises(mismatch.MismatchError, match="seed"):
        mismatch.sample_header(HEADER.replace(".option seed=1\n", ""), 3)


def test_sample_sigma_known_answer():
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
    assert mismatch.sample_sigma(values) == pytest.approx(np.std(values, ddof=1))
    assert mismatch.sample_sigma(2 * np.array(values)) == pytest.approx(2 * 3.02765, rel=1e-5)


def test_too_few_samples_fail():
    with pytest.raises(mismatch.MismatchError, match="at least 10"):
        mismatch.sample_sigma([1.0, 2.0, 3.0])


def test_a_missing_sample_fails():
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.sample_sigma([1.0] * 9 + [float("nan")])
