# ------------------------------------------------------------------------------
# test_datasheet.py  results tables from the record of a CI run
# ------------------------------------------------------------------------------
import csv
import json
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

RECORD = ROOT / "doc" / "record"

LIMITS = """kind = "models"
[[spec]]
name = "range_low"
figure = "ring.fmin_mhz"
max = 500
unit = "MHz"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
"""

CONFIG = """include = "{limits}"
[[spec]]
name = "correction"
figure = "loop.correction_ps"
min = -6
max = 6
unit = "ps"

[[spec]]
name = "quadrature"
figure = "quad.spacing_err_deg"
max = 4
unit = "deg"
samples = 20

[[spec]]
name = "spur_stretch"
figure = "loop.spur_dbc"
max = -35
stretch = true
unit = "dBc"
"""

RING = """[[spec]]
name = "drawn_range_high"
figure = "ring.fmax_mhz"
min = 800
unit = "MHz"
"""

SHEET = """Results
=======

.. datasheet.py table: rows_raiclk
.. datasheet.py end

.. datasheet.py table: rows_ring
.. datasheet.py end
""" + "".join(f"\n.. datasheet.py table: {table.name}\n.. datasheet.py end\n" for table in datasheet.TABLES)

README = """## Results

<!-- datasheet.py table: rows_raiclk -->
<!-- datasheet.py end -->

<!-- datasheet.py table: rows_ring -->
<!-- datasheet.py end -->

<!-- datasheet.py table: stages -->
old text
<!-- datasheet.py end -->

<!-- datasheet.py table: cpu -->
<!-- datasheet.py end -->
"""


def write_csv(path, lines):
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(lines)


@pytest.fixture
def setup(tmp_path):
    """A small configuration pair, pending list, record and documents."""
    limits = tmp_path / "raiclk.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "raiclk.toml"
    config.write_text(CONFIG.format(limits=limits))
    ring = tmp_path / "ring.toml"
    ring.write_text(RING)
    pending = tmp_path / "pending"
    pending.write_text("# rows\nraiclk:spec:quadrature   quad bench not built\n"
                       "ring:spec:drawn_range_high/schematic  too slow\nbench_quad  not built\n")

    record = tmp_path / "record"
    record.mkdir()
    (record / "run.toml").write_text('commit = "abc1234"\ndate = "2026-12-20 10:00 UTC"\n'
                                      'source = "a test run"\n')
    write_csv(record / "raiclk.csv", [
        datasheet.VALUES_HEADER,
        ["range_low", "tt", "358.1", "MHz", "schematic"],
        ["range_low", "ss", "285.4", "MHz", "schematic"],
        ["power", "tt", "4.9", "mW", "schematic"],
        ["quadrature", "tt", "3.5", "deg", "schematic"],
        ["quadrature", "tt", "1.25", "deg", "schematic"],
        ["quadrature", "tt", "2.0", "deg", "schematic"],
        ["retired_row", "ff", "21.9", "%", "schematic"],
    ])
    write_csv(record / "ring.csv", [datasheet.VALUES_HEADER,
                                    ["drawn_range_high", "tt", "701.1", "MHz", "layout"]])
    write_csv(record / "figures.csv", [datasheet.FIGURES_HEADER,
                                       ["raiclk", "loop", "tt", "cpu_s", "1713.2"],
                                       ["raiclk", "loop", "ss", "cpu_s", "1507"]])
    write_csv(record / "stages.csv", [datasheet.STAGES_HEADER, ["pytest", "16"],
                                      ["whole run", "2321.4"]])

    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(SHEET)
    readme = tmp_path / "README.md"
    readme.write_text(README)
    return {"record": record, "sheet": sheet, "readme": readme, "pending": pending,
            "configs": {"raiclk": config, "ring": ring}}


def run(setup):
    datasheet.write_record(setup["record"], setup["sheet"], setup["readme"], setup["configs"],
                           setup["pending"])
    return setup["sheet"].read_text(), setup["readme"].read_text()


def markdown_row(text, name):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == name:
            return cells
    raise AssertionError(f"no row {name}")


# ------------------------------------------------------------------------------
# the committed documents
# ------------------------------------------------------------------------------
def test_committed_datasheet_and_readme_are_the_records(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    readme = tmp_path / "README.md"
    shutil.copy(ROOT / "doc" / "datasheet.rst", sheet)
    shutil.copy(ROOT / "README.md", readme)
    datasheet.write_record(RECORD, sheet, readme)
    assert sheet.read_text() == (ROOT / "doc" / "datasheet.rst").read_text()
    assert readme.read_text() == (ROOT / "README.md").read_text()


def test_committed_record_names_its_run():
    record = datasheet.Record(RECORD)
    assert len(record.run["commit"]) >= 7
    assert "Record of the CI run of commit " + record.run["commit"] in (ROOT / "README.md").read_text()


# ------------------------------------------------------------------------------
# row tables
# ------------------------------------------------------------------------------
def test_rows_with_limits_pending_and_missing_figures(setup):
    sheet, readme = run(setup)
    assert markdown_row(readme, "range_low") == ["range_low", "at most 500", "MHz", "358.1", "285.4",
                                                  "not run", "schematic", ""]
    assert markdown_row(readme, "power") == ["power", "at most 12 at tt", "mW", "4.9", "", "", "schematic", ""]
    assert markdown_row(readme, "correction") == ["correction", "-6 to 6", "ps", "not run", "not run",
                                                   "not run", "", ""]
    assert markdown_row(readme, "spur_stretch")[1] == "at most -35 (stretch)"
    assert markdown_row(readme, "drawn_range_high") == ["drawn_range_high", "at least 800", "MHz", "701.1",
                                                         "not run", "not run", "layout", "pending"]
    assert "Record of the CI run of commit abc1234 (run on 2026-12-20 10:00 UTC)." in readme
    assert "Record of the CI run of commit abc1234 (run on 2026-12-20 10:00 UTC)." in sheet
    assert re.search(r"^range_low +at most 500 +MHz +358.1 +285.4 +not run +schematic$", sheet, re.MULTILINE)


def test_samples_give_least_and_greatest(setup):
    _, readme = run(setup)
    assert markdown_row(readme, "quadrature")[3:6] == ["1.25 to 3.5 (3 samples)", "not run", "not run"]
    assert markdown_row(readme, "quadrature")[-1] == "pending"

    # the same samples in another order
    path = setup["record"] / "raiclk.csv"
    lines = list(csv.reader(open(path)))
    write_csv(path, [lines[0], *reversed(lines[1:])])
    _, readme = run(setup)
    assert markdown_row(readme, "quadrature")[3] == "1.25 to 3.5 (3 samples)"


def test_record_rows_that_the_configuration_lost_are_named(setup):
    _, readme = run(setup)
    assert "no longer has: retired_row (ff 21.9 %)" in readme


def test_limit_follows_the_configuration(setup):
    limits = Path(setup["configs"]["raiclk"]).with_name("raiclk.limits.toml")
    limits.write_text(LIMITS.replace("max = 500", "max = 450"))
    _, readme = run(setup)
    assert markdown_row(readme, "range_low")[1] == "at most 450"


def test_stage_and_cpu_tables(setup):
    _, readme = run(setup)
    assert "old text" not in readme
    assert markdown_row(readme, "whole run") == ["whole run", "2321"]
    assert markdown_row(readme, "loop") == ["loop", "1713", "1507", "not run"]


def list_row(text, label):
    """The cells of a list-table row of the datasheet, by its label."""
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


@pytest.mark.parametrize("reverse", [False, True])
def test_bench_tables_read_the_product_configuration(setup, reverse):
    """The ring configuration's ring bench (the extracted ring) names the same figure."""
    lines = [["raiclk", "ring", "tt", "fmax_mhz", "1220.73"], ["raiclk", "ring", "tt", "cpu_s", "323.2"],
             ["ring", "ring", "tt", "fmax_mhz", "701.1"], ["ring", "ring", "tt", "cpu_s", "23.4"]]
    write_csv(setup["record"] / "figures.csv",
              [datasheet.FIGURES_HEADER, *(reversed(lines) if reverse else lines)])
    sheet, readme = run(setup)
    assert list_row(sheet, "Highest band, vctrl at v_hi (MHz)") == ["1221", "not run", "not run", "ring"]
    assert markdown_row(readme, "ring") == ["ring", "323", "not run", "not run"]
    assert markdown_row(readme, "ring (ring configuration)") == ["ring (ring configuration)", "23",
                                                                 "not run", "not run"]
    cpu = readme[readme.index("table: cpu"):]
    assert cpu.index("| ring |") < cpu.index("| ring (ring configuration) |")


def test_run_folders_skip_another_configurations_report(tmp_path):
    """A signoff report folder of the ring configuration gives the bench tables nothing."""
    for config, value in (("ring", 701.1), ("raiclk", 1220.73)):
        place = tmp_path / config / "spec" / "ring" / "tt"
        place.mkdir(parents=True)
        (tmp_path / config / "report.json").write_text("{}")
        (place / "command.log").write_text(f"fmax_mhz = {value}\n")
    runs = datasheet.Runs([tmp_path / "ring", tmp_path / "raiclk"])
    assert runs.figures("ring", "tt")[1]["fmax_mhz"] == 1220.73
    with pytest.raises(DatasheetError, match="no run of bench ring"):
        datasheet.Runs([tmp_path / "ring"]).figures("ring", "tt")


def test_cpu_of_runs_at_temperatures_and_supplies_adds_up(setup):
    lines = [["raiclk", "ring_bias", "tt_temp_-40_vdd_1.71", "cpu_s", "140.9"],
             ["raiclk", "ring_bias", "tt_temp_125_vdd_1.89", "cpu_s", "191.5"],
             ["raiclk", "ring_bias", "ss_temp_-40_vdd_1.71", "cpu_s", "165.7"],
             ["raiclk", "ring_bias", "ss_temp_125_vdd_1.71", "fmax_mhz", "1077"]]
    write_csv(setup["record"] / "figures.csv", [datasheet.FIGURES_HEADER, *lines])
    _, readme = run(setup)
    assert markdown_row(readme, "ring_bias") == ["ring_bias", "332", "not run", "not run"]


def test_circuit_sentence_stands_above_every_table(setup):
    (setup["record"] / "run.toml").write_text(
        'commit = "abc1234"\ndate = "2026-12-20 10:00 UTC"\nsource = "a test run"\n'
        'circuit = "This record predates the wider bank."\n')
    sheet, readme = run(setup)
    tables = len(datasheet.TABLES) + len(setup["configs"])
    assert sheet.count("This record predates the wider bank.") == tables
    assert readme.count("This record predates the wider bank.") == len(setup["configs"]) + 2
    assert sheet.count("Record of the CI run of commit abc1234") == tables


def test_record_without_circuit_sentence_has_none(setup):
    sheet, readme = run(setup)
    assert "predates" not in sheet + readme


def test_second_run_changes_nothing(setup):
    first = run(setup)
    assert run(setup) == first


# ------------------------------------------------------------------------------
# damaged records
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("damage, message", [
    (lambda record: (record / "run.toml").unlink(), "no run.toml"),
    (lambda record: (record / "run.toml").write_text('commit = "abc1234"\nsource = "x"\n'), "no date"),
    (lambda record: (record / "run.toml").write_text('commit = "abc1234"\ndate = "d"\nsource = "x"\n'
                                                      'circuit = " "\n'), "circuit is empty"),
    (lambda record: (record / "ring.csv").unlink(), "holds no ring.csv"),
    (lambda record: (record / "stages.csv").unlink(), "holds no stages.csv"),
    (lambda record: (record / "raiclk.csv").write_text("row,value\nrange_low,1\n"), "first line"),
    (lambda record: (record / "raiclk.csv").write_text("row,where,value,unit,netlist\nrange_low,tt,1\n"),
     "line 2: 3 fields"),
    (lambda record: (record / "raiclk.csv").write_text("row,where,value,unit,netlist\n"
                                                       "range_low,tt,fast,MHz,schematic\n"), "not a number"),
    (lambda record: (record / "raiclk.csv").write_text("row,where,value,unit,netlist\n"
                                                       "range_low,tt,nan,MHz,schematic\n"), "not a finite"),
    (lambda record: (record / "stages.csv").write_text("stage,seconds\npytest,\n"), "not a number"),
])
def test_damaged_record_writes_nothing(setup, damage, message, capsys):
    damage(setup["record"])
    before = setup["sheet"].read_text(), setup["readme"].read_text()
    with pytest.raises(DatasheetError, match=message):
        run(setup)
    assert (setup["sheet"].read_text(), setup["readme"].read_text()) == before


def test_document_without_a_table_place_fails(setup):
    setup["readme"].write_text(README.replace("<!-- datasheet.py table: cpu -->\n", ""))
    with pytest.raises(DatasheetError, match="0 places for table cpu"):
        run(setup)


def test_make_datasheet_without_record_fails(tmp_path):
    code = datasheet.main(["--record", str(tmp_path / "none"), "--datasheet", str(tmp_path / "a.rst"),
                           "--readme", str(tmp_path / "b.md")])
    assert code == 1


# ------------------------------------------------------------------------------
# bench tables from the record
# ------------------------------------------------------------------------------
def test_bench_tables_read_the_record():
    record = datasheet.Record(RECORD)
    record.found = {("raiclk", "loop", "tt"): {"correction_ps": 12.14, "power_mw": 4.9},
                    ("raiclk", "loop", "ss"): {"correction_ps": -8.25}}
    configs = datasheet.configurations()
    loop = next(table for table in datasheet.TABLES if table.name == "loop")
    header, body = datasheet.values(loop, record, configs)
    rows = {line[0]: line for line in body}
    assert rows["correction_ps"][1:] == ["12.1", "-8.2", "not run", "-6 to 6"]
    assert rows["power_mw"][1:] == ["4.90", "not run", "not run", "12 at tt"]
    assert rows["start_error_pct"][-1] == "0.05"

    logic = next(table for table in datasheet.TABLES if table.name == "logic")
    _, body = datasheet.values(logic, record, configs)
    assert body[0] == ["failures", "not run", "0"]
    record.found[("raiclk", "logic", "tt")] = {"failures": 1.0, "cases": 53.0}
    _, body = datasheet.values(logic, record, configs)
    assert body[0] == ["failures (53 cases)", "1", "0"]


# ------------------------------------------------------------------------------
# writing the record
# ------------------------------------------------------------------------------
@pytest.fixture
def build(tmp_path):
    build = tmp_path / "build"
    for config, bench in (("raiclk", "loop"), ("ring", "ring")):
        run = build / "signoff" / config
        (run / "spec" / bench / "tt").mkdir(parents=True)
        (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
        write_csv(run / "spec" / "values.csv", [datasheet.VALUES_HEADER,
                                                [f"{config}_row", "tt", "1.5", "ps", "schematic"]])
        (run / "spec" / bench / "tt" / "command.log").write_text(f"{bench} run\ncpu_s = 12.5\nname = text\n")
    (build / "ci").mkdir()
    write_csv(build / "ci" / "stages.csv", [datasheet.STAGES_HEADER, ["pytest", "16"]])
    return build


def test_record_from_a_ci_run(build, tmp_path):
    folder = datasheet.make_record(build, tmp_path / "record", commit="abc1234")
    assert (folder / "raiclk.csv").read_text() == (build / "signoff/raiclk/spec/values.csv").read_text()
    figures = list(csv.reader(open(folder / "figures.csv")))
    assert figures[0] == datasheet.FIGURES_HEADER
    assert ["raiclk", "loop", "tt", "cpu_s", "12.5"] in figures
    assert ["ring", "ring", "tt", "name", "text"] in figures
    record = datasheet.Record(folder)
    assert record.run["commit"] == "abc1234" and record.run["date"].endswith("UTC")
    assert record.stages == [("pytest", 16.0)]


@pytest.mark.parametrize("missing", ["signoff/ring/spec/values.csv", "signoff/raiclk/report.json",
                                     "ci/stages.csv"])
def test_record_needs_every_part_of_the_run(build, tmp_path, missing):
    (build / missing).unlink()
    with pytest.raises(DatasheetError):
        datasheet.make_record(build, tmp_path / "record", commit="abc1234")
    assert not (tmp_path / "record").exists()


def test_record_refuses_a_tree_that_differs_from_its_commit(build, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "git", lambda *words: " M model/ngspice.py" if words[0] == "status"
                        else "abc1234")
    with pytest.raises(DatasheetError, match="differs from HEAD"):
        datasheet.make_record(build, tmp_path / "record")
