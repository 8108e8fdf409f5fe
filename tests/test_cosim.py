# ------------------------------------------------------------------------------
# test_cosim.py  monitor thresholds, band search and co-simulation results
# ------------------------------------------------------------------------------
import json

import pytest

from sim import measure
from sim.measure import ResultError

FREF = 100e6


# ------------------------------------------------------------------------------
# Monitor thresholds
# ------------------------------------------------------------------------------
SET_RUNS = [
    [(0.90, 0), (0.92, 0), (0.94, 1)],
    [(0.90, 0), (0.92, 0), (0.94, 0), (0.96, 1)],
    [(-0.90, 0), (-0.92, 1)],
]

CLEAR_RUNS = [
    [(0.60, 1), (0.58, 0)],
    [(0.60, 1), (0.58, 1), (0.56, 1), (0.54, 0)],
    [(-0.60, 1), (-0.58, 1), (-0.56, 0)],
]


def test_set_threshold_is_the_largest_unflagged_error():
    assert measure.set_threshold(SET_RUNS) == pytest.approx(0.94)


def test_set_threshold_in_both_orders():
    assert measure.set_threshold(SET_RUNS[::-1]) == pytest.approx(0.94)
    assert measure.set_threshold([SET_RUNS[0], SET_RUNS[2]]) == pytest.approx(0.92)


def test_set_threshold_reads_a_negative_error_by_its_size():
    runs = [[(-0.90, 0), (-0.92, 0), (-0.98, 1)], [(0.90, 0), (0.92, 1)]]
    assert measure.set_threshold(runs) == pytest.approx(0.92)
    assert measure.set_threshold(runs[::-1]) == pytest.approx(0.92)


def test_set_threshold_stops_at_the_first_flag():
    assert measure.set_threshold([[(0.90, 0), (0.92, 1), (0.94, 0)]]) == pytest.approx(0.90)


@pytest.mark.parametrize("runs", [
    [],
    [[]],
    [[(0.90, 1), (0.92, 1)]],
    [[(0.90, 0), (0.92, 0)]],
    [[(0.94, 0), (0.92, 1)]],
])
def test_set_threshold_without_a_bracket_fails(runs):
    with pytest.raises(ResultError):
        measure.set_threshold(runs)


def test_clear_threshold_is_the_smallest_error_still_raised():
    assert measure.clear_threshold(CLEAR_RUNS) == pytest.approx(0.56)


def test_clear_threshold_in_both_orders():
    assert measure.clear_threshold(CLEAR_RUNS[::-1]) == pytest.approx(0.56)
    assert measure.clear_threshold([CLEAR_RUNS[0], CLEAR_RUNS[2]]) == pytest.approx(0.58)


@pytest.mark.parametrize("runs", [
    [],
    [[(0.60, 0)]],
    [[(0.60, 1), (0.58, 1)]],
    [[(0.58, 1), (0.60, 0)]],
])
def test_clear_threshold_without_a_bracket_fails(runs):
    with pytest.raises(ResultError):
        measure.clear_threshold(runs)


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------
def falling(top, slope):
    """Ring frequency falling with the code, as the bands do: count(code) = 256 (top - slope code)."""
    return lambda code: 8 * FREF * (top - slope * code)


def test_search_ends_on_the_last_code_at_or_above_target():
    # 30 counts 256 exactly and 31 counts 253.4, so 30 is kept
    accepted, best = measure.search_outcomes(falling(1.30, 0.01), FREF)
    assert best == 30
    assert 30 in accepted and 33 not in accepted


def test_search_takes_the_nearer_neighbour():
    # 20 counts 258.0 and 21 counts 255.5: the neighbour is nearer
    accepted, best = measure.search_outcomes(falling(308 / 256, 2.5 / 256), FREF)
    assert best == 21
    assert accepted == {21}


def test_search_scales_with_the_reference():
    # 800 MHz lies nearest code 12, and 500 MHz nearest code 56
    ring = falling(1.1, 0.0085)
    assert measure.search_outcomes(ring, FREF)[1] == 12
    assert measure.search_outcomes(ring, 62.5e6)[1] == 56


def test_search_allows_either_code_of_a_tie():
    # 20 counts 257.5 and 21 counts 254.5
    accepted, best = measure.search_outcomes(falling(1 + 1.5 / 256 + 20 * 3 / 256, 3 / 256), FREF)
    assert best == 20
    assert accepted == {20, 21}


def test_search_out_of_range_ends_on_an_end_code():
    assert measure.search_outcomes(falling(3.0, 0.01), FREF)[1] == 63
    assert measure.search_outcomes(falling(0.5, 0.001), FREF)[1] == 0


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------
def record(case="slip", corner="tt", status="pass", reason=None, **figures):
    return {"case": case, "corner": corner, "status": status, "figures": figures, "reason": reason}


def write_lines(path, records):
    path.write_text("".join(json.dumps(item) + "\n" for item in records))


def test_records_read_back(tmp_path):
    path = tmp_path / "records.jsonl"
    write_lines(path, [record(lock_latency=2), record("steady", held_cycles=10000)])
    found = measure.read_records(path)
    assert [item["case"] for item in found] == ["slip", "steady"]
    assert found[0]["figures"]["lock_latency"] == 2


def test_missing_records_fail(tmp_path):
    with pytest.raises(ResultError):
        measure.read_records(tmp_path / "records.jsonl")


def test_truncated_records_fail(tmp_path):
    path = tmp_path / "records.jsonl"
    write_lines(path, [record(), record("steady")])
    path.write_text(path.read_text()[:-15])
    with pytest.raises(ResultError):
        measure.read_records(path)


@pytest.mark.parametrize("item", [
    record(status="fail"),
    record(status="error"),
    record(status="skipped", reason="no plant"),
    {"case": "slip", "corner": "tt", "status": "pass"},
])
def test_bad_records_fail(tmp_path, item):
    path = tmp_path / "records.jsonl"
    write_lines(path, [item])
    with pytest.raises(ResultError):
        measure.read_records(path)


def results_file(path, cases, jobs=None):
    jobs = jobs if jobs is not None else [[item["case"], item["corner"]] for item in cases]
    path.write_text(json.dumps({"jobs": jobs, "cases": cases, "cpu_s": 1.0}))
    return path


def full_results():
    return [
        record("range_30mhz", search_fail=1),
        record("range_180mhz", search_fail=1),
        record("slip", status="fail", reason="lock fell 3 cycles after the slip"),
        record("monitor_sweep", monitor_set_pct=0.96, monitor_clear_pct=0.56),
    ]


def test_results_read_back(tmp_path):
    results = measure.read_results(results_file(tmp_path / "results.json", full_results()))
    assert len(measure.failures(results)) == 1
    assert measure.search_fail_reported(results) == 1
    assert measure.figure(results, "monitor_sweep", "monitor_set_pct") == 0.96


def test_search_fail_needs_both_references(tmp_path):
    cases = full_results()
    cases[1]["figures"]["search_fail"] = 0
    results = measure.read_results(results_file(tmp_path / "results.json", cases))
    assert measure.search_fail_reported(results) == 0
    results["cases"] = cases[1:]
    with pytest.raises(ResultError):
        measure.search_fail_reported(results)


def test_a_job_without_a_result_fails(tmp_path):
    cases = full_results()
    jobs = [[item["case"], item["corner"]] for item in cases] + [["drift", "ss"]]
    with pytest.raises(ResultError):
        measure.read_results(results_file(tmp_path / "results.json", cases, jobs))


def test_missing_and_truncated_results_fail(tmp_path):
    with pytest.raises(ResultError):
        measure.read_results(tmp_path / "results.json")
    path = results_file(tmp_path / "results.json", full_results())
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ResultError):
        measure.read_results(path)


def test_empty_results_fail(tmp_path):
    with pytest.raises(ResultError):
        measure.read_results(results_file(tmp_path / "results.json", [], []))


def test_a_missing_figure_fails(tmp_path):
    cases = full_results()
    del cases[3]["figures"]["monitor_clear_pct"]
    results = measure.read_results(results_file(tmp_path / "results.json", cases))
    with pytest.raises(ResultError):
        measure.figure(results, "monitor_sweep", "monitor_clear_pct")


# ------------------------------------------------------------------------------
# Case groups and cocotb results
# ------------------------------------------------------------------------------
from sim import run  # noqa: E402


def test_groups_share_the_weight_of_one_corner_between_workers():
    order = [("centre_once", "tt"), ("drift", "tt"), ("steady", "tt"), ("slip", "tt"),
             ("monitor_sweep", "tt")]
    shared = run.groups(order, 2)
    assert len(shared) == 2
    assert sorted(case for items, _ in shared for case in items) == sorted(case for case, _ in order)
    heavy = {items for items, _ in shared if "centre_once" in items}.pop()
    assert "drift" not in heavy and "monitor_sweep" not in heavy


def test_groups_give_each_corner_its_own_process():
    order = [(case, corner) for case in ("slip", "beat") for corner in ("tt", "ss", "ff")]
    shared = run.groups(order, 2)
    assert sorted(corner for _, corner in shared) == ["ff", "ss", "tt"]
    assert all(sorted(items) == ["beat", "slip"] for items, _ in shared)


def test_failed_tests_read_from_the_results_file(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite tests="3" failures="1" errors="1">'
                   '<testcase name="slip"/>'
                   '<testcase name="beat"><failure message="no"/></testcase>'
                   '<testcase name="drift"><error message="crash"/></testcase>'
                   '</testsuite></testsuites>')
    assert run.failed_tests(xml) == {"beat", "drift"}


def test_truncated_results_file_fails(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite tests="1"><testcase name="slip"')
    with pytest.raises(Exception):
        run.failed_tests(xml)
