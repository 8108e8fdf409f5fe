# ------------------------------------------------------------------------------
# test_bank.py  band bank capacitance with known answers
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import bank, corner
from model.ngspice import SimulationError
from model.rawfile import Plot, RawFileError

VDD    = 1.8
FIXED  = 25e-15
UNIT   = 2.5e-15
PERIOD = 1.0 / bank.FREQUENCY
NAMES  = ["time", "v(p)", "v(n)", "i(vnodep)", "i(vnoden)"] + \
         [f"v(b{bit})" for bit in range(bank.BITS)]

# Least-squares slope of C against code for bit weights w_k: the bits of
# 0..63 are independent, so cov(code, b_k) = 2^k / 4 and var(code) = 341.25.
SLOPE_DIVISOR = 1365.0


# ------------------------------------------------------------------------------
# synthetic runs
# ------------------------------------------------------------------------------
def binary(weights, fixed=FIXED):
    """Capacitance of every code for bit weights given in units."""
    return [fixed + UNIT * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(bank.CODES)]


IDEAL   = [1, 2, 4, 8, 16, 32]
SWAPPED = [1, 2, 4, 8, 32, 16]


def synthetic_plot(code, capacitance, stop=bank.CYCLES * PERIOD, growth=0.0, sign=1.0):
    """Columns of one code's plot: rail-to-rail antiphase sines into a linear
    capacitance, currents as ngspice reports a source's (negative when it
    delivers). growth makes the capacitance change by that share a cycle."""
    time = np.linspace(0.0, stop, int(round(stop / PERIOD * bank.STEPS)) + 1)
    omega = 2 * np.pi * bank.FREQUENCY
    value = capacitance * (1 + growth * time / PERIOD)
    v_p = VDD / 2 + VDD / 2 * np.sin(omega * time)
    v_n = VDD - v_p
    slope = VDD / 2 * omega * np.cos(omega * time)
    columns = [time, v_p, v_n, -sign * value * slope, sign * value * slope]
    columns += [np.full_like(time, VDD if code >> bit & 1 else 0.0) for bit in range(bank.BITS)]
    return np.column_stack(columns)


def write_raw(path, tables, names=NAMES):
    """Binary ngspice raw file with one transient plot a table."""
    blob = b""
    for table in tables:
        header = ["Title: synthetic band bank", "Date: none", "Plotname: Transient Analysis",
                  "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(table)}",
                  "Variables:"]
        header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
                   for index, name in enumerate(names)]
        header += ["Binary:"]
        blob += ("\n".join(header) + "\n").encode() + np.asarray(table, "<f8").tobytes()
    path.write_bytes(blob)
    return path


def bank_run(tmp_path, values, **options):
    tables = [synthetic_plot(code, value, **options) for code, value in enumerate(values)]
    return write_raw(tmp_path / "band_bank.raw", tables)


# ------------------------------------------------------------------------------
# capacitance of a known bank
# ------------------------------------------------------------------------------
def test_binary_bank_reads_its_values(tmp_path):
    capacitance, drift = bank.read(bank_run(tmp_path, binary(IDEAL)), VDD)
    found = bank.figures(capacitance)
    assert found["code0"] == pytest.approx(FIXED, rel=2e-3, abs=0)
    assert found["code63"] == pytest.approx(FIXED + 63 * UNIT, rel=2e-3, abs=0)
    for bit in range(bank.BITS):
        assert found["bits"][bit] == pytest.approx(2 ** bit * UNIT, rel=2e-3, abs=0)
    assert found["unit"] == pytest.approx(UNIT, rel=2e-3, abs=0)
    assert found["min_step"] == pytest.approx(UNIT, rel=2e-3, abs=0)
    assert abs(found["weight_err"]) < 2e-3
    assert max(abs(change) for change in drift) < 1e-4


def test_swing_capacitance_of_one_cycle():
    table = synthetic_plot(0, 40e-15)
    value = bank.swing_capacitance(table[:, 0], table[:, 1], table[:, 3], bank.cycle_extremes(1))
    assert value == pytest.approx(40e-15, rel=2e-3, abs=0)
    value = bank.swing_capacitance(table[:, 0], table[:, 2], table[:, 4], bank.cycle_extremes(1))
    assert value == pytest.approx(40e-15, rel=2e-3, abs=0)


def test_still_node_fails():
    table = synthetic_plot(0, 40e-15)
    with pytest.raises(SimulationError, match="swings by only 0.00 mV"):
        bank.swing_capacitance(table[:, 0], np.full(len(table), VDD / 2), table[:, 3],
                               bank.cycle_extremes(1))


def test_reversed_current_fails(tmp_path):
    with pytest.raises(SimulationError, match="not positive"):
        bank.read(bank_run(tmp_path, binary(IDEAL), sign=-1.0), VDD)


def test_last_cycle_is_read():
    # 0.1% a cycle: the last cycle is centred 2.25 cycles in, the one before 1.25
    plot = Plot("growing", NAMES, synthetic_plot(0, 40e-15, growth=1e-3))
    value, drift = bank.code_capacitance(plot)
    assert value / 40e-15 - 1 == pytest.approx(2.25e-3, abs=5e-4)
    assert drift == pytest.approx(1e-3, abs=1e-4)


def test_unsettled_code_fails(tmp_path):
    with pytest.raises(SimulationError, match="between its last two cycles"):
        bank.read(bank_run(tmp_path, binary(IDEAL), growth=0.01), VDD)


# ------------------------------------------------------------------------------
# steps and weights
# ------------------------------------------------------------------------------
def test_swapped_bits_step_down_at_code_31(tmp_path):
    capacitance, _ = bank.read(bank_run(tmp_path, binary(SWAPPED)), VDD)
    found = bank.figures(capacitance)
    assert found["min_step_code"] == 31
    assert found["min_step"] == pytest.approx(-31 * UNIT, rel=2e-3, abs=0)
    assert found["bits"][4] == pytest.approx(32 * UNIT, rel=2e-3, abs=0)
    assert found["bits"][5] == pytest.approx(16 * UNIT, rel=2e-3, abs=0)
    unit = UNIT * sum(weight * 2 ** bit for bit, weight in enumerate(SWAPPED)) / SLOPE_DIVISOR
    assert found["unit"] == pytest.approx(unit, rel=2e-3, abs=0)
    assert found["weight_err_bit"] == 4
    assert found["weight_err"] == pytest.approx(32 / (16 * unit / UNIT) - 1, rel=2e-3, abs=0)


# The step of bit k recurs at every code whose low k + 1 bits are 2^k - 1.
@pytest.mark.parametrize("weights, bit", [
    ([1, 2, 3.7, 8, 15.1, 32], 4),
    ([1, 2, 3.4, 8, 15.1, 32], 2),
])
def test_least_step_in_both_orders(weights, bit):
    found = bank.figures(binary(weights))
    assert found["min_step_code"] % 2 ** (bit + 1) == 2 ** bit - 1
    assert found["min_step"] == pytest.approx(0.4 * UNIT, rel=1e-9, abs=0)


@pytest.mark.parametrize("weights, bit", [
    ([1.1, 2, 4, 6.8, 16, 32], 3),
    ([0.85, 2, 4, 8.8, 16, 32], 0),
])
def test_largest_weight_error_in_both_orders(weights, bit):
    found = bank.figures(binary(weights))
    unit = UNIT * sum(weight * 2 ** index for index, weight in enumerate(weights)) / SLOPE_DIVISOR
    expected = weights[bit] * UNIT / (2 ** bit * unit) - 1
    assert found["weight_err_bit"] == bit
    assert found["weight_err"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert abs(found["weight_err"]) > 0.09


def test_figures_need_every_code():
    with pytest.raises(SimulationError, match="not one for each"):
        bank.figures(binary(IDEAL)[:-1])
    values = binary(IDEAL)
    values[7] = float("nan")
    with pytest.raises(SimulationError, match="not finite"):
        bank.figures(values)


# ------------------------------------------------------------------------------
# damaged runs
# ------------------------------------------------------------------------------
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        bank.read(tmp_path / "band_bank.raw", VDD)


def test_truncated_raw_file_fails(tmp_path):
    path = bank_run(tmp_path, binary(IDEAL))
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        bank.read(path, VDD)


def test_missing_code_fails(tmp_path):
    tables = [synthetic_plot(code, value) for code, value in enumerate(binary(IDEAL))]
    with pytest.raises(SimulationError, match="63 plots"):
        bank.read(write_raw(tmp_path / "band_bank.raw", tables[:-1]), VDD)


def test_codes_out_of_order_fail(tmp_path):
    tables = [synthetic_plot(code, value) for code, value in enumerate(binary(IDEAL))]
    tables[4], tables[5] = tables[5], tables[4]
    with pytest.raises(SimulationError, match="plot 4 holds code 5"):
        bank.read(write_raw(tmp_path / "band_bank.raw", tables), VDD)


def test_short_plot_fails(tmp_path):
    tables = [synthetic_plot(code, value) for code, value in enumerate(binary(IDEAL))]
    tables[9] = synthetic_plot(9, binary(IDEAL)[9], stop=2.5 * PERIOD)
    with pytest.raises(SimulationError, match="not the swings"):
        bank.read(write_raw(tmp_path / "band_bank.raw", tables), VDD)


def test_bit_between_levels_fails(tmp_path):
    tables = [synthetic_plot(code, value) for code, value in enumerate(binary(IDEAL))]
    tables[2][:, NAMES.index("v(b1)")] = VDD / 2
    with pytest.raises(SimulationError, match="band bit 1 sits at 0.900 V"):
        bank.read(write_raw(tmp_path / "band_bank.raw", tables), VDD)


# ------------------------------------------------------------------------------
# whole run on an ideal bank
# ------------------------------------------------------------------------------
IDEAL_BANK = """
.subckt band_bank vdd vss p n b0 b1 b2 b3 b4 b5
cpf p vss 10f
cnf n vss 10f
{bits}
.model onoff sw vt=0.9 vh=0.05 ron=10 roff=1e12
.ends band_bank
"""


def test_ideal_bank_through_ngspice(tmp_path):
    lines = []
    for bit in range(bank.BITS):
        for side in ("p", "n"):
            lines.append(f"c{side}{bit} {side} x{side}{bit} {2 * 2 ** bit}f")
            lines.append(f"s{side}{bit} x{side}{bit} vss b{bit} vss onoff")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(IDEAL_BANK.format(bits="\n".join(lines)))
    header = tmp_path / "header.spice"
    header.write_text(corner.header("tt")[0])

    capacitance, _, cpu = bank.measure(header, netlist, tmp_path, VDD)
    found = bank.figures(capacitance)
    assert cpu > 0
    assert found["code0"] == pytest.approx(10e-15, rel=5e-3, abs=0)
    for bit in range(bank.BITS):
        assert found["bits"][bit] == pytest.approx(2 ** (bit + 1) * 1e-15, rel=5e-3, abs=0)
    assert found["min_step"] == pytest.approx(2e-15, rel=5e-3, abs=0)
