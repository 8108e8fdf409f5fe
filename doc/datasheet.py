# ------------------------------------------------------------------------------
# datasheet.py  datasheet tables and plots from run folders
# ------------------------------------------------------------------------------
"""Write the results tables of doc/datasheet.rst and README.md from the record.

The record (doc/record/) holds one CI run: signoff's values table of each
configuration (raiclk.csv, ring.csv), the figures that each bench printed in
that run (figures.csv), the time of each CI stage (stages.csv) and the commit
and date of the run (run.toml). `make record` writes it from build/ after
.ci/run, and `make datasheet` writes every results table from it, with the
limits read from the configurations and the pending rows from signoff/pending.
Where the circuit has changed since the recorded run, a sentence under the key
circuit in run.toml says how, and stands above every table until the next
record replaces it.
A figure that the record does not hold is printed as "not run".

While working, run folders given on the command line fill the bench tables
and the plots in place of the record:

    build/signoff/raiclk        a signoff report folder (report.json, spec/BENCH/CORNER/command.log)
    build/bench                 the make bench folders (BLOCK/CORNER/run.log)
    build/bench/ring/tt         one make bench run

A bench at a corner is read from the first folder in the list that holds it.
The bench tables are the raiclk configuration's: the ring configuration runs
its ring bench on the extracted ring, so its figures and its report folder
(build/signoff/ring) never fill them, in either order of the record.
Each table sits between the lines ".. datasheet.py table: NAME" and
".. datasheet.py end" (in the README, the same lines as HTML comments) and is
written whole, with a comment that names its source. Nothing is written until
every table and plot has been made.
"""
import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"
README = ROOT / "README.md"
PLOTS = ROOT / "doc" / "plots"
RECORD = ROOT / "doc" / "record"
PENDING = ROOT / "signoff" / "pending"
CONFIGS = {"raiclk": ROOT / "signoff" / "raiclk.toml", "ring": ROOT / "signoff" / "ring.toml"}
# the bench tables read the benches of the product's configuration; the ring
# configuration runs the ring bench on the extracted ring, under the same name
PRODUCT = "raiclk"
CORNERS = ("tt", "ss", "ff")
NOT_RUN = "not run"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES_HEADER = ["config", "bench", "where", "figure", "value"]
STAGES_HEADER = ["stage", "seconds"]
LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# make runs the model bench under its script's name
FOLDER_NAMES = {"model": ("model", "model_fit")}


# signoff keeps a command bench's output in command.log, make bench in run.log
LOGS = ("run.log", "command.log")


class DatasheetError(RuntimeError):
    pass


def log_of(place):
    """The bench log of a run folder, or None."""
    for name in LOGS:
        if (place / name).is_file():
            return place / name
    return None


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------
class Row:
    """A table row: its label, its bench and one or more figures joined in a cell.

    Each figure is (name, format) or (name, format, unit), and a format ending
    in d takes a whole number. A figure that a configuration's row reads takes
    that row's limit, and limit is given only for the others (the plan's and
    the lock criterion's).
    """

    def __init__(self, label, bench, *figures, join=", ", limit=""):
        self.label, self.bench, self.join, self.limit = label, bench, join, limit
        self.figures = [figure if len(figure) == 3 else (*figure, "") for figure in figures]


class Table:
    def __init__(self, name, title, rows, corners=CORNERS, style="simple", last="Limit"):
        self.name, self.title, self.rows = name, title, rows
        self.corners, self.style, self.last = corners, style, last


TABLES = [
    Table("block", "Block figures", style="list", last="Bench", rows=[
        Row("Lowest band, vctrl at v_lo (MHz)", "ring", ("fmin_mhz", ".0f")),
        Row("Highest band, vctrl at v_hi (MHz)", "ring", ("fmax_mhz", ".0f")),
        Row("Least overlap of adjacent bands (%)", "ring", ("overlap_pct", ".1f")),
        Row("Band and vctrl for 800 MHz", "ring", ("band800", "d"), ("vctrl800", ".3f", " V")),
        Row("K_VCO in the 800 MHz band, 6.25 ps step (MHz/V)", "ring", ("kvco_mhz_v", ".0f")),
        Row("Supply gain at 800 MHz (MHz/V)", "ring", ("kvdd_mhz_v", ".3g")),
        Row("Local bias time constant (ns)", "ring", ("settle_tau_ns", ".2f")),
        Row("Injection hold slow and fast, 800 MHz (%)", "prc",
            ("hold_slow_pct_800", ".2f"), ("hold_fast_pct_800", ".2f")),
        Row("beta at the stable zero, 800 MHz", "prc", ("beta_800", ".2f")),
        Row("Injection hold slow and fast, 500 MHz band (%)", "prc",
            ("hold_slow_pct_500", ".2f"), ("hold_fast_pct_500", ".2f")),
        Row("Injection pulse at the switch gate (ps)", "prc", ("pulse_ps_800", ".0f")),
        Row("pdref replica less path, 100 MHz (ps)", "pdref", ("dt_100_ps", "+.1f")),
        Row("K_PD (V/rad)", "gilbert", ("kpd_v_rad", ".3f")),
        Row("Amplifier gain", "loopamp", ("gain_mid", ".3f")),
        Row("Precharge from 0 V and from vdd (us)", "precharge",
            ("precharge_us", ".3f"), ("precharge_down_us", ".3f")),
        Row("vref at codes 0 and 252, loaded (V)", "vref_dac", ("vref_0", ".3f"), ("vref_252", ".3f")),
        Row("Divider input range (MHz)", "div8", ("f_lowest_mhz", ".0f"), ("f_highest_mhz", ".0f"),
            join=" to "),
        Row("nbias unit current (uA)", "bias", ("i_nbias_ua", "#.3g")),
    ]),
    Table("model", "Model bench", rows=[
        Row("bl_mhz", "model", ("bl_mhz", ".3f")),
        Row("pull_in_pct", "model", ("pull_in_pct", ".2f")),
        Row("kdc (1/s)", "model", ("kdc", ".2e")),
        Row("band, vref code", "model", ("band", "d"), ("vref_code", "d")),
        Row("error_pct", "model", ("error_pct", ".3f")),
        Row("dj_pp_ps", "model", ("dj_pp_ps", ".1f"), limit="25 or less"),
        Row("spur_dbc", "model", ("spur_dbc", ".1f"), limit="-32 or less"),
        Row("cpu_s", "model", ("cpu_s", ".0f")),
    ]),
    Table("loop", "Loop bench", rows=[
        Row("locked", "loop", ("locked", "d")),
        Row("spur_dbc", "loop", ("spur_dbc", ".1f")),
        Row("dj_pp_ps", "loop", ("dj_pp_ps", ".1f")),
        Row("dj_model_ps", "loop", ("dj_model_ps", ".1f")),
        Row("power_mw", "loop", ("power_mw", ".2f")),
        Row("start_error_pct", "loop", ("start_error_pct", ".3f"), limit="0.05"),
        Row("dj_settle_ps", "loop", ("dj_settle_ps", ".2f"), limit="3"),
        Row("node_drift_mv_us", "loop", ("node_drift_mv_us", ".3f")),
        Row("slow_tau_us", "loop", ("slow_tau_us", ".2f")),
        Row("settle_checks", "loop", ("settle_checks", "d")),
        Row("lockcode_margin_ps", "loop", ("lockcode_margin_ps", ".0f")),
        Row("correction_ps", "loop", ("correction_ps", ".1f")),
        Row("first_edge_ps", "loop", ("first_edge_ps", ".1f")),
        Row("quad_edge_err_deg", "loop", ("quad_edge_err_deg", ".2f")),
        Row("quad_270_0_deg", "loop", ("quad_270_0_deg", ".2f")),
        Row("vctrl_kick_mv", "loop", ("vctrl_kick_mv", ".2f")),
        Row("phase_settle_ps", "loop", ("phase_settle_ps", ".2f"), limit="5"),
        Row("phase_hold_ps", "loop", ("phase_hold_ps", ".2f"), limit="10"),
        Row("vctrl_drift_mv", "loop", ("vctrl_drift_mv", ".2f"), limit="5"),
        Row("band, vref code", "loop", ("band_code", "d"), ("vref_code_placed", "d")),
        Row("ring_eps_pct", "loop", ("ring_eps_pct", ".2f")),
        Row("check_eps_pct", "loop", ("check_eps_pct", ".3f")),
        Row("cpu_s", "loop", ("cpu_s", ".0f")),
        Row("lock500_count_ok", "lock500", ("lock500_count_ok", "d"), limit="1"),
        Row("lock500_clock_slips", "lock500", ("lock500_clock_slips", "d"), limit="0"),
        Row("lock500_divider_move_deg", "lock500", ("lock500_divider_move_deg", ".2f")),
        Row("lock500_eps_pct", "lock500", ("lock500_eps_pct", ".3f")),
        Row("lock500_preset_eps_pct", "lock500", ("lock500_preset_eps_pct", ".3f")),
        Row("lock500_sign_ok", "lock500", ("lock500_sign_ok", "d"), limit="1"),
        Row("lock500_lockcode_margin_ps", "lock500", ("lock500_lockcode_margin_ps", ".0f"),
            limit="150"),
        Row("lock500 band, vref code", "lock500",
            ("lock500_band_code", "d"), ("lock500_vref_code", "d")),
        Row("lock500 cpu_s", "lock500", ("cpu_s", ".0f")),
    ]),
    Table("step", "Reference step at the end of the settling run", rows=[
        Row("model_err_pct", "loop", ("model_err_pct", ".2f")),
        Row("vctrl_err_pct", "loop", ("vctrl_err_pct", ".1f")),
        Row("vctrl_swing_mv", "loop", ("vctrl_swing_mv", ".3f")),
        Row("vctrl_swing_model_mv", "loop", ("vctrl_swing_model_mv", ".3f")),
        Row("pre_step_delay_ps", "loop", ("pre_step_delay_ps", ".2f")),
    ]),
    Table("logic", "Logic bench", corners=("tt",), rows=[
        Row("failures ({cases} cases)", "logic", ("failures", "d")),
        Row("search_fail_reported", "logic", ("search_fail_reported", "d")),
        Row("monitor_set_pct", "logic", ("monitor_set_pct", ".2f")),
        Row("monitor_clear_pct", "logic", ("monitor_clear_pct", ".2f")),
        Row("unknown_outputs", "logic", ("unknown_outputs", "d")),
    ]),
]


# ------------------------------------------------------------------------------
# configurations and the pending list
# ------------------------------------------------------------------------------
def configuration(path):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    found = tomllib.loads(path.read_text())
    rows = {}
    included = found.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows |= configuration(ROOT / name)
    for spec in found.get("spec", []):
        if spec["name"] in rows:
            raise DatasheetError(f"{path}: row {spec['name']} is given twice")
        rows[spec["name"]] = spec
    return rows


def configurations(paths=None):
    return {name: configuration(path) for name, path in (paths or CONFIGS).items()}


def pending(path=PENDING):
    """(configuration, row) of every row that signoff/pending lists."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    found = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) >= 3 and parts[1] == "spec":
            found.add((parts[0], parts[2].split("/")[0]))
    return found


def bound(value):
    return format(value, "g")


def limit_text(spec, terse=False, corners=CORNERS):
    """A row's limit in words, or tersely as the bench tables give it."""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{bound(low)} to {bound(high)}"
    elif terse:
        text = bound(low if high is None else high)
    elif low is not None:
        text = f"at least {bound(low)}"
    else:
        text = f"at most {bound(high)}"
    only = [corner for corner in spec.get("corners", []) if corner in corners]
    if only and len(corners) > 1 and len(only) < len(corners):
        text += " at " + ", ".join(only)
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def figure_limit(configs, bench, name, corners):
    """The limit of the rows that read BENCH.NAME, apart from stretch rows, or ""."""
    texts = []
    for rows in configs.values():
        for spec in rows.values():
            if spec.get("figure") == f"{bench}.{name}" and not spec.get("stretch"):
                texts.append(limit_text(spec, terse=True, corners=corners))
    return ", ".join(dict.fromkeys(texts))


# ------------------------------------------------------------------------------
# record
# ------------------------------------------------------------------------------
def read_csv(path, header):
    if not path.is_file():
        raise DatasheetError(f"the record holds no {path.name}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: the first line is not {','.join(header)}")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(header):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, {len(header)} expected")
    return lines[1:]


def record_number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}, line {number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}, line {number}: {text} is not a finite number")
    return value


class Record:
    """One CI run's figures, as doc/record/ holds them."""

    def __init__(self, folder=RECORD, configs=None):
        self.folder = Path(folder)
        run = self.folder / "run.toml"
        if not run.is_file():
            raise DatasheetError(f"the record {self.folder} holds no run.toml")
        self.run = tomllib.loads(run.read_text())
        for key in ("commit", "date", "source"):
            if not str(self.run.get(key, "")).strip():
                raise DatasheetError(f"{run}: no {key}")
        if "circuit" in self.run and not str(self.run["circuit"]).strip():
            raise DatasheetError(f"{run}: circuit is empty")

        self.values, self.netlists = {}, {}
        for config in configs or CONFIGS:
            path = self.folder / f"{config}.csv"
            rows = {}
            for number, (row, where, value, unit, netlist) in enumerate(read_csv(path, VALUES_HEADER), 2):
                record_number(value, path, number)
                rows.setdefault(row, []).append((where, value.strip(), unit))
                self.netlists.setdefault((config, row), set()).add(netlist)
            self.values[config] = rows

        path = self.folder / "figures.csv"
        self.found = {}
        for number, (config, bench, where, name, value) in enumerate(read_csv(path, FIGURES_HEADER), 2):
            try:
                figure = record_number(value, path, number)
            except DatasheetError:
                figure = value
            self.found.setdefault((config, bench, where), {})[name] = figure

        path = self.folder / "stages.csv"
        self.stages = [(stage, record_number(seconds, path, number))
                       for number, (stage, seconds) in enumerate(read_csv(path, STAGES_HEADER), 2)]
        self.used = {}

    def describe(self, folder=None):
        return f"the record in doc/record (CI run of commit {self.run['commit']})"

    def line(self, whole=False):
        """The visible sentences above each table that name the run and, where
        the record's circuit is not the current one, say how it differs."""
        date = self.run["date"]
        when = "date not recorded" if date == "not recorded" else f"run on {date}"
        text = f"Record of the CI run of commit {self.run['commit']} ({when})."
        if self.run.get("provisional"):
            text += f" {self.run['provisional']}" if whole else " Provisional record."
        if "circuit" in self.run:
            text += f" {self.run['circuit'].strip()}"
        return text

    # the same calls as Runs, for the bench tables
    def figures(self, bench, corner):
        self.used.setdefault(self.folder, set()).add(bench)
        return self.folder / "figures.csv", self.found.get((PRODUCT, bench, corner), {})

    def folder_of(self, bench, corner):
        return self.folder


# ------------------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------------------
def figures(path):
    """Every 'name = value' line of a log; a value that is no number stays text."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                found[match.group(1)] = match.group(2)
    return found


class Runs:
    def __init__(self, folders):
        self.folders = []
        for folder in map(Path, folders):
            if not folder.is_dir():
                raise DatasheetError(f"run folder {folder} does not exist")
            self.folders.append(folder)
        if not self.folders:
            raise DatasheetError("no run folder given")
        self.used = {}

    def kind(self, folder):
        if (folder / "report.json").is_file():
            return "signoff"
        if (folder / "run.log").is_file():
            return "run"
        return "benches"

    def candidates(self, folder, bench, corner):
        names = FOLDER_NAMES.get(bench, (bench,))
        kind = self.kind(folder)
        if kind == "signoff" and folder.name in CONFIGS and folder.name != PRODUCT:
            return []
        if kind == "signoff":
            return [folder / "spec" / name / corner for name in names]
        if kind == "run":
            return [folder] if folder.name == corner and folder.parent.name in names else []
        return [folder / name / corner for name in names]

    def folder(self, bench, corner):
        """The run folder of a bench at a corner, from the first run folder that holds it."""
        for folder in self.folders:
            for place in self.candidates(folder, bench, corner):
                if log_of(place):
                    self.used.setdefault(folder, set()).add(bench)
                    return place
        shown = " ".join(str(folder) for folder in self.folders)
        raise DatasheetError(f"no run of bench {bench} at {corner} in {shown}")

    def folder_of(self, bench, corner):
        return log_of(self.folder(bench, corner))

    def figures(self, bench, corner):
        place = self.folder(bench, corner)
        log = log_of(place)
        return log, figures(log)

    def describe(self, folder):
        if self.kind(folder) != "signoff":
            return str(folder)
        report = json.loads((folder / "report.json").read_text())
        return f"{folder} (signoff {report.get('version', '?')}, {report.get('verdict', 'no verdict')})"


# ------------------------------------------------------------------------------
# bench tables
# ------------------------------------------------------------------------------
def number(value, form, name, log):
    if isinstance(value, str) or not math.isfinite(value):
        raise DatasheetError(f"{log}: {name} = {value} is not a finite number")
    if form.endswith("d"):
        if value != int(value):
            raise DatasheetError(f"{log}: {name} = {value:g} is not a whole number")
        value = int(value)
    text = format(value, form)
    return re.sub(r"e\+?(-?)0*(\d)", r"e\1\2", text) if form.endswith("e") else text


def cell(row, source, corner):
    """The row's cell at a corner; a figure missing from the record reads "not run"."""
    log, found = source.figures(row.bench, corner)
    parts = []
    for name, form, unit in row.figures:
        if name not in found:
            if isinstance(source, Record):
                return NOT_RUN, found
            raise DatasheetError(f"{log}: no figure {name} (bench {row.bench} at {corner})")
        parts.append(number(found[name], form, name, log) + unit)
    return row.join.join(parts), found


def label(row, found, log):
    names = re.findall(r"\{(\w+)\}", row.label)
    missing = [name for name in names if name not in found]
    if missing and log is None:
        return re.sub(r"\s*\([^)]*\{\w+\}[^)]*\)", "", row.label)
    if missing:
        raise DatasheetError(f"{log}: no figure {', '.join(missing)} for the row {row.label!r}")
    return row.label.format(**{name: number(found[name], "d", name, log) for name in names})


def values(table, source, configs):
    """The table's header and rows as text."""
    header = ["Figure", *(table.corners if len(table.corners) > 1 else ["Value"]), table.last]
    body = []
    for row in table.rows:
        cells, found = [], {}
        for corner in table.corners:
            text, figures_here = cell(row, source, corner)
            cells.append(text)
            found = found or figures_here
        log = None if isinstance(source, Record) else source.folder_of(row.bench, table.corners[0])
        if table.last == "Bench":
            last = row.bench
        else:
            last = figure_limit(configs, row.bench, row.figures[0][0], table.corners) or row.limit
        body.append([label(row, found, log), *cells, last])
    return header, body


def simple(header, body):
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(len(header))]
    widths = [max(width, 8) for width in widths]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, body), rule]) + "\n"


def listed(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {text}" for text in cells[1:]]
    return "\n".join(lines) + "\n"


def markdown(header, body):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return "\n".join(lines) + "\n"


def render(table, source, configs):
    source.used = {}
    header, body = values(table, source, configs)
    text = listed(table.title, header, body) if table.style == "list" else simple(header, body)
    sources = "; ".join(f"{source.describe(folder)}: {', '.join(sorted(benches))}"
                        for folder, benches in source.used.items())
    note = f".. Written by doc/datasheet.py (make datasheet) from {sources}."
    if isinstance(source, Record):
        return f"{note}\n\n{source.line()}\n\n{text}"
    return f"{note}\n\n{text}"


def framed(note, line, table, style):
    """A generated table with its comment and the sentence that names its run."""
    if style == "markdown":
        return f"<!-- {note} -->\n\n{line}\n\n{table}"
    return f".. {note}\n\n{line}\n\n{table}"


# ------------------------------------------------------------------------------
# row tables
# ------------------------------------------------------------------------------
def spread(found):
    """One corner's values as recorded, or the least and greatest of several samples."""
    if len(found) == 1:
        return found[0]
    numbers = [float(value) for value in found]
    return f"{min(numbers):.5g} to {max(numbers):.5g} ({len(numbers)} samples)"


def row_table(record, config, rows, listed_pending):
    """Header and body of a configuration's rows, and the record's rows it does not hold."""
    header = ["Row", "Limit", "Unit", *CORNERS, "Netlist", "Pending"]
    body = []
    held = record.values[config]
    for name, spec in rows.items():
        found = held.get(name, [])
        corners = spec.get("corners") or CORNERS
        cells = []
        for corner in CORNERS:
            here = [value for where, value, _ in found if where.split()[0] == corner]
            cells.append(spread(here) if here else NOT_RUN if corner in corners else "")
        netlist = ", ".join(sorted(record.netlists.get((config, name), [])))
        body.append([name, limit_text(spec), spec.get("unit", ""), *cells, netlist,
                     "pending" if (config, name) in listed_pending else ""])
    extra = [name for name in held if name not in rows]
    return header, body, extra


def row_block(record, config, rows, listed_pending, style):
    header, body, extra = row_table(record, config, rows, listed_pending)
    note = (f"Rows written by doc/datasheet.py (make datasheet) from {record.describe()}, "
            f"limits from signoff/{config}.toml, pending rows from signoff/pending.")
    table = markdown(header, body) if style == "markdown" else simple(header, body)
    text = framed(note, record.line(whole=config == next(iter(CONFIGS))), table, style)
    if extra:
        shown = "; ".join(f"{name} ({', '.join(f'{where} {value} {unit}'.strip() for where, value, unit in record.values[config][name])})"
                          for name in extra)
        text += f"\nThe record also holds rows that the configuration no longer has: {shown}.\n"
    return text


def stage_block(record, style):
    header = ["Stage", "Time (s)"]
    body = [[stage, format(seconds, ".0f")] for stage, seconds in record.stages]
    if not body:
        body = [["every stage", NOT_RUN]]
    note = f"Written by doc/datasheet.py (make datasheet) from {record.describe()}, stages.csv."
    table = markdown(header, body) if style == "markdown" else simple(header, body)
    return framed(note, record.line(), table, style)


def corner_cpu(record, config, bench, corner):
    """A bench's CPU seconds at a corner, summed over the runs of a row's at key.

    signoff names each such run CORNER_temp_T_vdd_V, and a corner with a run
    that printed no CPU figure has no total.
    """
    runs = [figures for (name, where_bench, where), figures in record.found.items()
            if name == config and where_bench == bench
            and (where == corner or where.startswith(f"{corner}_"))]
    values = [figures.get("cpu_s") for figures in runs]
    if not values or any(value is None or isinstance(value, str) for value in values):
        return None
    return sum(values)


def cpu_block(record, style):
    header = ["Bench", "tt (s)", "ss (s)", "ff (s)"]
    body = []
    for config, bench in sorted({(config, bench) for config, bench, _ in record.found},
                                key=lambda pair: (pair[0] != PRODUCT, pair)):
        cells = []
        for corner in CORNERS:
            value = corner_cpu(record, config, bench, corner)
            cells.append(NOT_RUN if value is None else format(value, ".0f"))
        body.append([bench if config == PRODUCT else f"{bench} ({config} configuration)", *cells])
    if not body:
        body = [["every bench", NOT_RUN, NOT_RUN, NOT_RUN]]
    note = f"Written by doc/datasheet.py (make datasheet) from {record.describe()}, each bench's cpu_s."
    table = markdown(header, body) if style == "markdown" else simple(header, body)
    return framed(note, record.line(), table, style)


# ------------------------------------------------------------------------------
# filling a document
# ------------------------------------------------------------------------------
MARKS = {"rst": (".. datasheet.py table: {name}\n", ".. datasheet.py end\n"),
         "markdown": ("<!-- datasheet.py table: {name} -->\n", "<!-- datasheet.py end -->\n")}


def place(text, name, block, style="rst"):
    start, end = MARKS[style]
    start = start.format(name=name)
    pattern = re.compile("^" + re.escape(start) + ".*?^" + re.escape(end), re.MULTILINE | re.DOTALL)
    places = pattern.findall(text)
    if len(places) != 1:
        raise DatasheetError(f"the document holds {len(places)} places for table {name}, not one")
    whole = f"{start}{block}\n{end}"
    return pattern.sub(lambda _: whole, text)


def fill(text, tables, source, configs=None):
    configs = configurations() if configs is None else configs
    for table in tables:
        text = place(text, table.name, render(table, source, configs))
    return text


def record_documents(record, configs, listed_pending, datasheet_text, readme_text):
    """The datasheet and the README with every results table written from the record."""
    sheet = fill(datasheet_text, TABLES, record, configs)
    for config, rows in configs.items():
        sheet = place(sheet, f"rows_{config}", row_block(record, config, rows, listed_pending, "rst"))
        readme_text = place(readme_text, f"rows_{config}",
                            row_block(record, config, rows, listed_pending, "markdown"), "markdown")
    readme_text = place(readme_text, "stages", stage_block(record, "markdown"), "markdown")
    readme_text = place(readme_text, "cpu", cpu_block(record, "markdown"), "markdown")
    return sheet, readme_text


# ------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------
def plots(runs, out):
    sys.path.insert(0, str(ROOT / "doc"))
    import plots as drawing

    drawing.tuning({corner: runs.folder("ring", corner) for corner in CORNERS}, out)
    drawing.response({corner: runs.folder("prc", corner) for corner in CORNERS}, out)
    drawing.lock(runs.folder("loop", "tt") / "settling_run", out)
    drawing.step(runs.folder("loop", "tt") / "step_response.csv", out)


# ------------------------------------------------------------------------------
# writing the record from a CI run
# ------------------------------------------------------------------------------
def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(words)}: {done.stderr.strip()}")
    return done.stdout.strip()


def make_record(build, folder=RECORD, commit=None, stages=None):
    """The record of the run in build (build/signoff/CONFIG and build/ci/stages.csv).

    The commit is HEAD's, and the tree must not differ from it, because the
    record names the commit as the source of its figures.
    """
    build = Path(build)
    if commit is None:
        if git("status", "--porcelain", "--untracked-files=no"):
            raise DatasheetError("the tree differs from HEAD, so no commit names this run")
        commit = git("rev-parse", "--short=7", "HEAD")
    newest = 0.0
    tables, found = {}, []
    for config in CONFIGS:
        run = build / "signoff" / config
        values = run / "spec" / "values.csv"
        report = run / "report.json"
        for needed in (values, report):
            if not needed.is_file():
                raise DatasheetError(f"no {needed}: run signoff run signoff/{config}.toml first")
        read_csv(values, VALUES_HEADER)
        tables[config] = values
        newest = max(newest, report.stat().st_mtime)
        for log in sorted((run / "spec").glob("*/*/command.log")):
            bench, corner = log.parent.parent.name, log.parent.name
            for name, value in figures(log).items():
                found.append([config, bench, corner, name, value])
    stages = Path(stages) if stages else build / "ci" / "stages.csv"
    stage_lines = read_csv(stages, STAGES_HEADER)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for config, values in tables.items():
        shutil.copy(values, folder / f"{config}.csv")
    with open(folder / "figures.csv", "w", newline="") as stream:
        csv.writer(stream).writerows([FIGURES_HEADER, *found])
    with open(folder / "stages.csv", "w", newline="") as stream:
        csv.writer(stream).writerows([STAGES_HEADER, *stage_lines])
    date = datetime.fromtimestamp(newest, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (folder / "run.toml").write_text(
        "# run.toml  the CI run that doc/record holds, written by make record\n"
        f'commit = "{commit}"\n'
        f'date   = "{date}"\n'
        'source = "signoff\'s values tables and bench logs of .ci/run"\n')
    return folder


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def write(folders, datasheet=DATASHEET, plot_folder=PLOTS, with_plots=True):
    """The bench tables and the plots from run folders, while working."""
    runs = Runs(folders)
    datasheet = Path(datasheet)
    text = fill(datasheet.read_text(), TABLES, runs)

    with tempfile.TemporaryDirectory(dir=datasheet.parent) as scratch:
        scratch = Path(scratch)
        made = []
        if with_plots:
            try:
                plots(runs, scratch)
            except (OSError, ValueError, KeyError, SystemExit) as error:
                raise DatasheetError(f"plots: {error}") from error
            made = sorted(scratch.glob("*.png"))
        draft = scratch / datasheet.name
        draft.write_text(text)

        Path(plot_folder).mkdir(parents=True, exist_ok=True)
        for path in made:
            shutil.move(path, Path(plot_folder) / path.name)
        draft.replace(datasheet)
    return runs


def write_record(record=RECORD, datasheet=DATASHEET, readme=README, configs=None, pending_list=PENDING):
    """Every results table of the datasheet and the README from the record."""
    configs = configurations(configs)
    record = Record(record, configs)
    datasheet, readme = Path(datasheet), Path(readme)
    sheet, text = record_documents(record, configs, pending(pending_list), datasheet.read_text(),
                                   readme.read_text())
    for path, new in ((datasheet, sheet), (readme, text)):
        draft = path.with_name(f".{path.name}.{os.getpid()}")
        draft.write_text(new)
        draft.replace(path)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("runs", nargs="*", metavar="RUN",
                        help="run folders for the bench tables and plots while working; "
                             "without them every table comes from the record")
    parser.add_argument("--datasheet", default=DATASHEET, help="the datasheet to fill in")
    parser.add_argument("--readme", default=README, help="the README to fill in")
    parser.add_argument("--record", default=RECORD, help="the record folder")
    parser.add_argument("--plots", default=PLOTS, help="folder of the plots")
    parser.add_argument("--no-plots", action="store_true", help="write the tables only")
    parser.add_argument("--make-record", metavar="BUILD",
                        help="write the record from a CI run's build folder")
    options = parser.parse_args(argv)
    try:
        if options.make_record:
            folder = make_record(options.make_record, options.record)
            print(f"datasheet: wrote the record in {folder}")
            return 0
        if options.runs:
            write(options.runs, options.datasheet, options.plots, not options.no_plots)
            print(f"datasheet: wrote {options.datasheet}"
                  + ("" if options.no_plots else f" and {options.plots}"))
            return 0
        write_record(options.record, options.datasheet, options.readme)
    except DatasheetError as error:
        print(f"datasheet: {error}; nothing was written", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {options.datasheet} and {options.readme} from {options.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
