# ------------------------------------------------------------------------------
# datasheet.py  datasheet tables and plots from run folders
# ------------------------------------------------------------------------------
"""Write the results tables of doc/datasheet.rst and the plots of doc/plots/.

Every run folder named on the command line is one of:

    build/signoff/raiclk        a signoff report folder (report.json, spec/BENCH/CORNER/command.log)
    build/bench                 the make bench folders (BLOCK/CORNER/run.log)
    build/bench/ring/tt         one make bench run

A bench at a corner is read from the first folder in the list that holds it.
Each table sits between the lines ".. datasheet.py table: NAME" and
".. datasheet.py end" and is written whole, with a comment that names its runs.
Nothing is written until every figure and plot has been made.
"""
import argparse
import json
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss", "ff")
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
    in d takes a whole number.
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
        Row("bl_mhz", "model", ("bl_mhz", ".3f"), limit="0.7 to 1.4"),
        Row("pull_in_pct", "model", ("pull_in_pct", ".2f"), limit="3 or more"),
        Row("kdc (1/s)", "model", ("kdc", ".2e")),
        Row("band, vref code", "model", ("band", "d"), ("vref_code", "d")),
        Row("error_pct", "model", ("error_pct", ".3f")),
        Row("dj_pp_ps", "model", ("dj_pp_ps", ".1f"), limit="25 or less"),
        Row("spur_dbc", "model", ("spur_dbc", ".1f"), limit="-32 or less"),
        Row("cpu_s", "model", ("cpu_s", ".0f")),
    ]),
    Table("loop", "Loop bench", rows=[
        Row("locked", "loop", ("locked", "d"), limit="1"),
        Row("spur_dbc", "loop", ("spur_dbc", ".1f"), limit="-32"),
        Row("dj_pp_ps", "loop", ("dj_pp_ps", ".1f"), limit="25"),
        Row("dj_model_ps", "loop", ("dj_model_ps", ".1f")),
        Row("power_mw", "loop", ("power_mw", ".2f"), limit="12 at tt"),
        Row("start_error_pct", "loop", ("start_error_pct", ".3f"), limit="0.05"),
        Row("dj_settle_ps", "loop", ("dj_settle_ps", ".2f"), limit="3"),
        Row("node_drift_mv_us", "loop", ("node_drift_mv_us", ".3f")),
        Row("slow_tau_us", "loop", ("slow_tau_us", ".2f")),
        Row("checks", "loop", ("checks", "d")),
        Row("lockcode_margin_ps", "loop", ("lockcode_margin_ps", ".0f"), limit="150"),
        Row("correction_ps", "loop", ("correction_ps", ".1f"), limit="+/-10"),
        Row("first_edge_ps", "loop", ("first_edge_ps", ".1f"), limit="+/-4"),
        Row("quad_edge_err_deg", "loop", ("quad_edge_err_deg", ".2f"), limit="+/-4"),
        Row("quad_270_0_deg", "loop", ("quad_270_0_deg", ".2f")),
        Row("vctrl_kick_mv", "loop", ("vctrl_kick_mv", ".2f")),
        Row("phase_settle_ps", "loop", ("phase_settle_ps", ".2f"), limit="5"),
        Row("phase_hold_ps", "loop", ("phase_hold_ps", ".2f"), limit="10"),
        Row("vctrl_drift_mv", "loop", ("vctrl_drift_mv", ".2f"), limit="5"),
        Row("band, vref code", "loop", ("band_code", "d"), ("vref_code_final", "d")),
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
    Table("step", "Reference step at the end of the loop deck", rows=[
        Row("model_err_pct", "loop", ("model_err_pct", ".2f"), limit="20"),
        Row("vctrl_err_pct", "loop", ("vctrl_err_pct", ".1f")),
        Row("vctrl_swing_mv", "loop", ("vctrl_swing_mv", ".3f")),
        Row("vctrl_swing_model_mv", "loop", ("vctrl_swing_model_mv", ".3f")),
        Row("pre_step_delay_ps", "loop", ("pre_step_delay_ps", ".2f")),
    ]),
    Table("logic", "Logic bench", corners=("tt",), rows=[
        Row("failures ({cases} cases)", "logic", ("failures", "d"), limit="0"),
        Row("search_fail_reported", "logic", ("search_fail_reported", "d"), limit="1"),
        Row("monitor_set_pct", "logic", ("monitor_set_pct", ".2f"), limit="1.0 or less"),
        Row("monitor_clear_pct", "logic", ("monitor_clear_pct", ".2f"), limit="0.5 or more"),
        Row("unknown_outputs", "logic", ("unknown_outputs", "d"), limit="0"),
    ]),
]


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
# rendering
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


def cell(row, runs, corner):
    log, found = runs.figures(row.bench, corner)
    parts = []
    for name, form, unit in row.figures:
        if name not in found:
            raise DatasheetError(f"{log}: no figure {name} (bench {row.bench} at {corner})")
        parts.append(number(found[name], form, name, log) + unit)
    return row.join.join(parts), found


def label(row, found, log):
    names = re.findall(r"\{(\w+)\}", row.label)
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{log}: no figure {', '.join(missing)} for the row {row.label!r}")
    return row.label.format(**{name: number(found[name], "d", name, log) for name in names})


def values(table, runs):
    """The table's header and rows as text."""
    header = ["Figure", *(table.corners if len(table.corners) > 1 else ["Value"]), table.last]
    body = []
    for row in table.rows:
        cells, found = [], {}
        for corner in table.corners:
            text, figures_here = cell(row, runs, corner)
            cells.append(text)
            found = found or figures_here
        log = log_of(runs.folder(row.bench, table.corners[0]))
        last = row.bench if table.last == "Bench" else row.limit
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


def render(table, runs):
    runs.used = {}
    header, body = values(table, runs)
    text = listed(table.title, header, body) if table.style == "list" else simple(header, body)
    sources = "; ".join(f"{runs.describe(folder)}: {', '.join(sorted(benches))}"
                        for folder, benches in runs.used.items())
    note = f".. Written by doc/datasheet.py (make datasheet) from {sources}."
    return f"{note}\n\n{text}"


def fill(text, tables, runs):
    for table in tables:
        pattern = re.compile(rf"^\.\. datasheet\.py table: {table.name}\n.*?^\.\. datasheet\.py end\n",
                             re.MULTILINE | re.DOTALL)
        places = pattern.findall(text)
        if len(places) != 1:
            raise DatasheetError(f"the datasheet holds {len(places)} places for table {table.name}, "
                                 "not one")
        block = f".. datasheet.py table: {table.name}\n{render(table, runs)}\n.. datasheet.py end\n"
        text = pattern.sub(lambda _: block, text)
    return text


# ------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------
def plots(runs, out):
    sys.path.insert(0, str(ROOT / "doc"))
    import plots as drawing

    drawing.tuning({corner: runs.folder("ring", corner) for corner in CORNERS}, out)
    drawing.response({corner: runs.folder("prc", corner) for corner in CORNERS}, out)
    drawing.lock(runs.folder("loop", "tt") / "final", out)
    drawing.step(runs.folder("loop", "tt") / "step_response.csv", out)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def write(folders, datasheet=DATASHEET, plot_folder=PLOTS, with_plots=True):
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("runs", nargs="+", metavar="RUN",
                        help="signoff report folders, build/bench, or single bench run folders")
    parser.add_argument("--datasheet", default=DATASHEET, help="the datasheet to fill in")
    parser.add_argument("--plots", default=PLOTS, help="folder of the plots")
    parser.add_argument("--no-plots", action="store_true", help="write the tables only")
    options = parser.parse_args(argv)
    try:
        write(options.runs, options.datasheet, options.plots, not options.no_plots)
    except DatasheetError as error:
        print(f"datasheet: {error}; nothing was written", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {options.datasheet}" + ("" if options.no_plots else f" and {options.plots}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
