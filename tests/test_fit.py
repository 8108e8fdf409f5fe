# ------------------------------------------------------------------------------
# test_fit.py  block fit readers on synthetic inputs
# ------------------------------------------------------------------------------
import numpy as np
import pytest
from scipy import signal

from model import fit
from model.ngspice import SimulationError
from model.rawfile import Plot, RawFileError

FREF = 100e6
TREF = 1 / FREF


# ------------------------------------------------------------------------------
# Gilbert characteristic
# ------------------------------------------------------------------------------
def multiplier_plot(full_scale=0.47, tau=10e-9, step=2e-12, duty=0.5):
    """Ideal multiplier of pdref and div8 into an RC load, on the fit's schedule.

    outp - outn rises with the lag of div8, so the null sits at 90 degrees and
    the slope is 2 full_scale / pi per radian.
    """
    _, holds = fit.gilbert_deck("header", "netlist")
    stop = holds[-1][1] + TREF
    time = np.arange(0, stop, step)
    pdref_delay = 0.5 * TREF
    reference = np.where(((time - pdref_delay) / TREF) % 1.0 < duty, 1.0, -1.0)

    divider = np.empty_like(time)
    lag_of_hold = np.arange(len(holds)) / len(holds)
    starts = np.array([begin for begin, _ in holds])
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(holds) - 1)
    divider = np.where(((time - pdref_delay) / TREF - lag_of_hold[index]) % 1.0 < 0.5, 1.0, -1.0)

    drive = -full_scale * reference * divider
    decay = np.exp(-step / tau)
    output = signal.lfilter([1 - decay], [1, -decay], drive)
    names = ["time", "v(pdref)", "v(pdref_b)", "v(div8)", "v(div8_b)", "v(pd_p)", "v(pd_n)"]
    data = np.column_stack([time, reference, -reference, divider, -divider,
                            1.5 + output / 2, 1.5 - output / 2])
    return Plot("Transient Analysis", names, data), holds


@pytest.fixture(scope="module")
def ideal():
    return multiplier_plot()


def test_ideal_multiplier_null_and_slope(ideal):
    plot, holds = ideal
    phases, volts, tau, duty_error = fit.gilbert_characteristic(plot, holds)
    detector = fit.detector_from_table(phases, volts)
    assert np.degrees(detector.null) == pytest.approx(90.0, abs=0.3)
    assert detector.slope == pytest.approx(2 * 0.47 / np.pi, rel=0.01)
    assert tau == pytest.approx(10e-9, rel=0.05, abs=0)
    assert duty_error < 0.002
    assert len(phases) == 16


def test_characteristic_is_read_at_steady_state(ideal):
    plot, holds = ideal
    phases, volts, _, _ = fit.gilbert_characteristic(plot, holds)
    lag = (phases + np.pi) % (2 * np.pi) - np.pi
    expected = 0.47 * (2 * np.abs(lag) / np.pi - 1)
    assert np.max(np.abs(volts - expected)) < 0.01


def test_swapped_detector_inputs_move_the_null(ideal):
    plot, holds = ideal
    swapped = Plot(plot.name, plot.names, plot.data.copy())
    swapped.data[:, 5], swapped.data[:, 6] = plot.data[:, 6], plot.data[:, 5]
    phases, volts, _, _ = fit.gilbert_characteristic(swapped, holds)
    detector = fit.detector_from_table(phases, volts)
    assert np.degrees(detector.null) == pytest.approx(270.0, abs=0.3)


def test_gilbert_operating_point_starts_with_gmin_stepping():
    text, _ = fit.gilbert_deck("header", "netlist", servo={"vservo": 0.68})
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options == [".options method=trap klu noopiter"]


def test_pdref_duty_error_is_reported():
    plot, holds = multiplier_plot(duty=0.49)
    _, _, _, duty_error = fit.gilbert_characteristic(plot, holds)
    assert duty_error == pytest.approx(0.01, abs=0.001)


def test_truncated_gilbert_run_fails(ideal):
    plot, holds = ideal
    cut = Plot(plot.name, plot.names, plot.data[: len(plot) // 2])
    with pytest.raises(SimulationError, match="pdref edges"):
        fit.gilbert_characteristic(cut, holds)


def test_missing_gilbert_vector_fails(ideal):
    plot, holds = ideal
    names = plot.names[:-1]
    partial = Plot(plot.name, names, plot.data[:, :-1])
    with pytest.raises(KeyError, match="v\\(pd_n\\)"):
        fit.gilbert_characteristic(partial, holds)


def test_short_or_flat_characteristic_fails():
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    with pytest.raises(SimulationError, match="16 needed"):
        fit.detector_from_table(phases, np.sin(phases))
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    with pytest.raises(SimulationError, match="no rising zero"):
        fit.detector_from_table(phases, np.full(16, 0.1))


# ------------------------------------------------------------------------------
# Amplifier and DAC
# ------------------------------------------------------------------------------
def dac_level(code):
    """Coarse step of 11 mV, and fine offsets that grow with the coarse code."""
    coarse, fine = divmod(code, 4)
    return 0.55 + 0.011 * coarse + fine * (0.0027 + 2e-6 * coarse) + 1e-4 * fine ** 2


def dac_log(codes=fit.DAC_CODES, level=dac_level):
    return "\n".join(f"dac {code} {level(code):.7f}" for code in codes) + "\n"


def test_dac_reads_coarse_and_fine_codes():
    codes = set(fit.DAC_CODES)
    assert set(range(0, 256, 4)) <= codes
    assert {1, 2, 3, 253, 254, 255} <= codes
    assert len(codes) < 100


def test_dac_levels_of_every_code():
    levels = fit.read_dac("Note: run\n" + dac_log())
    assert len(levels) == 256
    assert levels[0] == pytest.approx(0.55, abs=1e-6)
    assert levels[252] == pytest.approx(0.55 + 63 * 0.011, abs=1e-6)
    for code in (1, 2, 3, 4 * 37 + 1, 4 * 37 + 2, 4 * 37 + 3, 128, 255):
        assert levels[code] == pytest.approx(dac_level(code), abs=1e-6)


def test_dac_log_missing_or_truncated_fails():
    with pytest.raises(SimulationError, match="missing"):
        fit.read_dac("")
    text = dac_log()
    with pytest.raises(SimulationError, match="missing"):
        fit.read_dac(text[: len(text) // 2])
    with pytest.raises(SimulationError, match="first 255"):
        fit.read_dac(dac_log(fit.DAC_CODES[:-1]))


def test_dac_falling_levels_fail():
    text = "\n".join(f"dac {code} {1.25 - code * 0.001:.4f}" for code in fit.DAC_CODES)
    with pytest.raises(SimulationError, match="do not rise"):
        fit.read_dac(text)


def test_dac_fine_offsets_past_a_short_coarse_step_fail():
    def level(code):
        coarse, fine = divmod(code, 4)
        return 0.55 + 0.011 * coarse - (0.010 if coarse > 10 else 0) + 0.0027 * fine

    with pytest.raises(SimulationError, match="interpolated"):
        fit.read_dac(dac_log(level=level))


def test_dac_deck_sets_the_bits_lsb_first():
    text = fit.amplifier_deck("header", "netlist", 1.5, 1.8, codes=())
    assert "xdac  vdd vss fine0 fine1 code0 code1 code2 code3 code4 code5 vref vref_dac" in text
    assert "xbit0 bit0_n vss vss vdd vdd fine0 sky130_fd_sc_hd__inv_1" in text
    lines = text.splitlines()
    first = lines.index('echo "dac 1 $&v(vref)"')
    alters = lines[first - 9:first - 1]
    assert alters[0] == "alter vbit0 dc = 0.0"
    assert all(line.endswith("dc = 1.8") for line in alters[1:])


def test_bias_and_dac_ties_fine_bits():
    lines = fit.bias_and_dac(6)
    assert "xtie_fine0 vss vss vdd vdd fine0_unused fine0 sky130_fd_sc_hd__conb_1" in lines
    assert "xtie_fine1 vss vss vdd vdd fine1 fine1_unused sky130_fd_sc_hd__conb_1" in lines
    assert "xtie_code0 vss vss vdd vdd code0 code0_unused sky130_fd_sc_hd__conb_1" in lines


def test_nbias_is_read_once_and_in_range():
    log = "dac 63 1.2507\nv(nbias) = 7.878381259403e-01\n"
    assert fit.read_nbias(log, 1.8) == pytest.approx(0.7878381259403, rel=1e-12)
    with pytest.raises(SimulationError, match="0 times"):
        fit.read_nbias("dac 63 1.2507\n", 1.8)
    with pytest.raises(SimulationError, match="2 times"):
        fit.read_nbias(log + log, 1.8)
    with pytest.raises(SimulationError, match="outside"):
        fit.read_nbias("v(nbias) = 1.95\n", 1.8)
    with pytest.raises(SimulationError, match="outside"):
        fit.read_nbias("v(nbias) = -0.2\n", 1.8)


def test_amplifier_sweeps_hold_nbias_with_a_source():
    levels = fit.amplifier_deck("h", "n", 1.55, 1.8)
    assert "xbias " in levels and "print v(nbias)" in levels
    assert levels.count("\nop\n") == len(fit.DAC_CODES) and "\ndc vdf" not in levels
    sweeps = fit.amplifier_deck("h", "n", 1.55, 1.8, nbias=0.787838125940)
    assert "xbias " not in sweeps and "vnbias nbias 0 0.78783812594\n" in sweeps
    assert sweeps.count("\ndc vdf") == len(fit.AMP_CODES) and "\nop\n" not in sweeps


def test_amplifier_gain_and_offset_sign():
    pins = np.arange(-0.6, 0.6001, 0.01)
    output = np.clip(2.8 * (pins + 1.5e-3), -0.9, 0.8)
    gain, offset = fit.transfer(pins, output)
    assert gain == pytest.approx(2.8, rel=1e-6)
    assert offset == pytest.approx(1.5e-3, rel=1e-4)
    gain, offset = fit.transfer(pins, np.clip(2.8 * (pins - 1.5e-3), -0.9, 0.8))
    assert offset == pytest.approx(-1.5e-3, rel=1e-4)


def test_amplifier_inverted_or_short_sweep_fails():
    pins = np.arange(-0.1, 0.1001, 0.01)
    with pytest.raises(SimulationError, match="not positive"):
        fit.transfer(pins, -2.8 * pins)
    with pytest.raises(SimulationError, match="too few"):
        fit.transfer(np.array([0.0, 0.1]), np.array([0.0, 0.28]))


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------
VALUES = (475e3, 25e3, 20e-12, 0.4e-12, 0.15e-12)


def synthetic_filter():
    frequency = np.logspace(3, 9, 121)
    transfer_values, admittance = fit.filter_response(VALUES, frequency)
    return frequency, transfer_values, admittance


def test_filter_values_recovered():
    loop_filter, worst = fit.fit_filter(*synthetic_filter())
    assert loop_filter.r1 == pytest.approx(475e3, rel=1e-3)
    assert loop_filter.r2 == pytest.approx(25e3, rel=1e-3)
    assert loop_filter.c == pytest.approx(20e-12, rel=1e-3, abs=0)
    assert loop_filter.c3 == pytest.approx(0.4e-12, rel=1e-3, abs=0)
    assert loop_filter.a == pytest.approx(0.05, rel=1e-3)
    assert worst < 1e-6


def test_filter_r1_r2_not_swapped():
    frequency = np.logspace(3, 9, 121)
    data = fit.filter_response((25e3, 475e3, 20e-12, 0.4e-12, 0.15e-12), frequency)
    loop_filter, _ = fit.fit_filter(frequency, *data)
    assert loop_filter.r1 == pytest.approx(25e3, rel=1e-2)
    assert loop_filter.a == pytest.approx(0.95, rel=1e-2)


def write_ac_raw(path, frequency, transfer_values, admittance, points=None):
    points = len(frequency) if points is None else points
    lines = ["Title: loop filter small-signal response", "Date: none",
             "Plotname: AC Analysis", "Flags: complex", "No. Variables: 3",
             f"No. Points: {points}", "Variables:", "\t0\tfrequency\tfrequency grid=3",
             "\t1\tv(vctrl)\tvoltage", "\t2\ti(vin)\tcurrent", "Values:"]
    for index, (f, h, y) in enumerate(zip(frequency, transfer_values, -admittance)):
        lines.append(f" {index}\t{f:.15e},{0.0:.15e}")
        lines.append(f"\t{h.real:.15e},{h.imag:.15e}")
        lines.append(f"\t{y.real:.15e},{y.imag:.15e}")
    path.write_text("\n".join(lines) + "\n\n")


def test_filter_raw_round_trip(tmp_path):
    frequency, transfer_values, admittance = synthetic_filter()
    write_ac_raw(tmp_path / "filter.raw", frequency, transfer_values, admittance)
    read = fit.read_filter(tmp_path / "filter.raw")
    np.testing.assert_allclose(read[0], frequency, rtol=1e-12)
    np.testing.assert_allclose(read[2], admittance, rtol=1e-12)
    loop_filter, _ = fit.fit_filter(*read)
    assert loop_filter.c3 == pytest.approx(0.4e-12, rel=1e-3, abs=0)


def test_filter_raw_missing_or_truncated_fails(tmp_path):
    with pytest.raises(RawFileError):
        fit.read_filter(tmp_path / "absent.raw")
    frequency, transfer_values, admittance = synthetic_filter()
    path = tmp_path / "filter.raw"
    write_ac_raw(path, frequency, transfer_values, admittance)
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(RawFileError):
        fit.read_filter(path)


def test_filter_raw_too_short_fails(tmp_path):
    frequency, transfer_values, admittance = synthetic_filter()
    path = tmp_path / "filter.raw"
    write_ac_raw(path, frequency[:5], transfer_values[:5], admittance[:5])
    with pytest.raises(SimulationError, match="20 or more"):
        fit.read_filter(path)


# ------------------------------------------------------------------------------
# pdref servo preset
# ------------------------------------------------------------------------------
def servo_plot(stop=fit.SERVO_RUN, slope=0.0):
    time = np.linspace(0, stop, 2001)
    vservo = 0.52 + slope * (time - stop)
    names = ["time", "v(xpdref.vservo)", "v(xpdref.avgp)", "v(xpdref.avgn)"]
    data = np.column_stack([time, vservo, np.full_like(time, 0.9), np.full_like(time, 0.91)])
    return Plot("Transient Analysis", names, data)


def test_servo_state_of_a_settled_run():
    state = fit.servo_state(servo_plot(slope=1e3))
    assert state == pytest.approx({"vservo": 0.52, "avgp": 0.9, "avgn": 0.91})


def test_servo_run_cut_short_or_moving_fails():
    with pytest.raises(SimulationError, match="ended early"):
        fit.servo_state(servo_plot(stop=0.5 * fit.SERVO_RUN))
    with pytest.raises(SimulationError, match="still moving"):
        fit.servo_state(servo_plot(slope=2e4))
    with pytest.raises(SimulationError, match="still moving"):
        fit.servo_state(servo_plot(slope=-2e4))


# ------------------------------------------------------------------------------
# fit at a second reference rate
# ------------------------------------------------------------------------------
def stub_blocks(monkeypatch, calls):
    """Every measurement of the fit replaced by a stand-in that logs its call."""
    from model import edge_model, pdref_match, prc, ring_tune

    phases = np.linspace(0, 0.5, 16, endpoint=False)

    def logged(name, value):
        def stand_in(*args, **kwargs):
            calls.append((name, args, kwargs))
            return value
        return stand_in

    detector = edge_model.Detector(phases=np.linspace(-3, 3, 16), volts=np.linspace(-1, 1, 16),
                                   null=1.6, slope=0.3)
    amplifier = edge_model.Amplifier(vref=np.array([0.6, 1.2]), gain=np.array([2.8, 2.8]),
                                     offset=np.zeros(2), low=0.1, high=1.7)
    monkeypatch.setattr(ring_tune, "search_band", logged("band", (9, 1.0)))
    monkeypatch.setattr(ring_tune, "mid_window", logged("end", (1.2e9, 1.0)))
    monkeypatch.setattr(ring_tune, "tune", logged("tune", {
        "code": 9, "vctrl": 0.9, "frequency": 5e8, "kvco": 1.5e8, "kvdd": 1e8, "cpu": 1.0}))
    monkeypatch.setattr(prc, "measure", logged("prc", {
        "phases": phases, "advances": 10e-12 * np.sin(4 * np.pi * phases), "period": 2e-9,
        "cpu": 1.0}))
    monkeypatch.setattr(prc, "hold", logged("hold", {}))
    monkeypatch.setattr(pdref_match, "dt", logged("pdref", {"dt": -5e-12, "cpu": 1.0,
                                                           "vservo": 0.7}))
    monkeypatch.setattr(fit, "measure_gilbert", logged("gilbert", {
        "detector": detector, "common": 1.2, "cpu": 1.0}))
    monkeypatch.setattr(fit, "measure_amplifier", logged("amplifier", {
        "amplifier": amplifier, "dac": np.linspace(0.55, 1.25, 256), "cpu": 1.0}))
    monkeypatch.setattr(fit, "measure_filter", logged("filter", {
        "filter": edge_model.Filter(r1=480e3, r2=18.6e3, c=20e-12, c3=0.5e-12),
        "residual": 0.01, "cpu": 1.0}))


def test_shared_fit_takes_amplifier_and_filter(monkeypatch, tmp_path):
    calls = []
    stub_blocks(monkeypatch, calls)
    first = fit.fit("header", "netlist", tmp_path, 1.8)
    calls.clear()
    second = fit.fit("header", "netlist", tmp_path, 1.8, fref=62.5e6, shared=first)
    names = [name for name, _, _ in calls]
    assert not {"amplifier", "filter", "gilbert"} & set(names)
    assert second["gilbert"] is first["gilbert"]
    assert second["loop"].amplifier is first["loop"].amplifier
    assert second["loop"].loop_filter is first["loop"].loop_filter
    assert second["loop"].dac is first["loop"].dac
    assert second["loop"].fref == 62.5e6
    band = next(args for name, args, _ in calls if name == "band")
    assert band[3] == pytest.approx(500e6)
    assert next(args for name, args, _ in calls if name == "pdref")[4] == 62.5e6
    assert "amplifier" not in second["cpu"]


def test_shorter_sweep_asks_for_fewer_distinct_phases(monkeypatch, tmp_path):
    calls = []
    stub_blocks(monkeypatch, calls)
    fit.fit("header", "netlist", tmp_path, 1.8, pulses=16)
    kwargs = next(kwargs for name, _, kwargs in calls if name == "prc")
    assert kwargs["pulses"] == 16
    assert kwargs["distinct"] == 13
    calls.clear()
    fit.fit("header", "netlist", tmp_path, 1.8)
    kwargs = next(kwargs for name, _, kwargs in calls if name == "prc")
    assert (kwargs["pulses"], kwargs["distinct"]) == (12, 10)


def test_unshared_fit_measures_every_block(monkeypatch, tmp_path):
    calls = []
    stub_blocks(monkeypatch, calls)
    fit.fit("header", "netlist", tmp_path, 1.8)
    names = {name for name, _, _ in calls}
    assert {"band", "tune", "prc", "pdref", "gilbert", "amplifier", "filter"} <= names


# ------------------------------------------------------------------------------
# measured bands
# ------------------------------------------------------------------------------
def search_filling(codes):
    def stand_in(*args, measured=None, **kwargs):
        measured.update(codes)
        return 9, 1.0
    return stand_in


@pytest.mark.parametrize("searched, ends", [
    ({32: 7e8, 16: 8.3e8, 8: 9.4e8, 12: 8.9e8, 10: 9.1e8, 9: 9.2e8}, [0, 63]),
    ({32: 7e8, 48: 6e8, 56: 5.5e8, 60: 5.3e8, 62: 5.2e8, 63: 5.1e8}, [0])])
def test_fit_keeps_searched_bands_and_measures_the_ends(monkeypatch, tmp_path, searched, ends):
    from model import ring_tune

    calls = []
    stub_blocks(monkeypatch, calls)
    monkeypatch.setattr(ring_tune, "search_band", search_filling(searched))
    result = fit.fit("header", "netlist", tmp_path, 1.8)
    assert [args[3] for name, args, _ in calls if name == "end"] == ends
    assert result["bands"] == dict(sorted((searched | {end: 1.2e9 for end in ends}).items()))
    assert result["cpu"]["band_ends"] == len(ends)


def test_shared_fit_takes_the_band_ends(monkeypatch, tmp_path):
    calls = []
    stub_blocks(monkeypatch, calls)
    first = fit.fit("header", "netlist", tmp_path, 1.8)
    calls.clear()
    second = fit.fit("header", "netlist", tmp_path, 1.8, fref=62.5e6, shared=first)
    assert not [name for name, _, _ in calls if name == "end"]
    assert second["bands"][0] == first["bands"][0] and second["cpu"]["band_ends"] == 0


def test_search_starts_from_the_known_ends(monkeypatch, tmp_path):
    from model import ring_tune

    calls = []
    stub_blocks(monkeypatch, calls)
    first = fit.fit("header", "netlist", tmp_path, 1.8)
    seen = {}

    def search(*args, measured=None, **kwargs):
        seen.update(measured)
        return 9, 1.0

    monkeypatch.setattr(ring_tune, "search_band", search)
    fit.fit("header", "netlist", tmp_path, 1.8, fref=62.5e6, shared=first)
    assert seen == {0: first["bands"][0], 63: first["bands"][63]}


def test_pdref_settles_from_near_its_level(monkeypatch, tmp_path):
    calls = []
    stub_blocks(monkeypatch, calls)
    fit.fit("header", "netlist", tmp_path, 1.8)
    kwargs = next(kwargs for name, _, kwargs in calls if name == "pdref")
    assert kwargs["start"] == {"vservo": fit.PDREF_START, "avgp": 0.9, "avgn": 0.9}
    assert kwargs["length"] == fit.PDREF_SETTLE


def test_phase_response_takes_the_tuned_period(monkeypatch, tmp_path):
    calls = []
    stub_blocks(monkeypatch, calls)
    fit.fit("header", "netlist", tmp_path, 1.8)
    kwargs = next(kwargs for name, _, kwargs in calls if name == "prc")
    assert kwargs["period"] == pytest.approx(1 / 5e8)

