# ------------------------------------------------------------------------------
# test_ngspice_stop.py  stop time of every ngspice run
# ------------------------------------------------------------------------------
import os
import re
import shutil
import stat
import textwrap

import pytest

from model import ngspice, rawfile
from model.ngspice import SimulationError

STOP = 3e-9

RC = """rc step written to a raw file
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
tran 1p 3n 0 1p
write rc.raw v(out) v(in)
.endc
.end
"""

RC_CARD = """rc step from a transient card
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.options method=trap
.tran 1p 3n 0 1p
.control
run
set filetype=binary
write rc.raw v(out)
.endc
.end
"""

RC_MEASURE = """rc step read by a measure alone
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 3n 0 1p
meas tran vtau find v(out) at=1n
.endc
.end
"""

RC_OP = """rc operating point
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
print v(out)
.endc
.end
"""


# ------------------------------------------------------------------------------
# stand-in ngspice
# ------------------------------------------------------------------------------
# The stand-in runs the real ngspice and then damages what it did in one way,
# always with exit 0, as the kit's models can when they end a run early.
STAND_IN = '''#!{python}
import os, re, subprocess, sys
from pathlib import Path

REAL = {real!r}
mode = os.environ["STAND_IN_MODE"]
keep = float(os.environ.get("STAND_IN_KEEP", "0.5"))
deck = Path(sys.argv[-1])
text = deck.read_text()

if mode == "early":
    # the transient's stop moved earlier in the deck that ngspice is given
    def shorten(match):
        stop = float(match.group(2)) * 1e-9 * keep
        return f"{{match.group(1)}} {{stop:.6g}}"
    changed = re.sub(r"^(\\.?tran\\s+\\S+)\\s+([0-9.]+)n", shorten, text, flags=re.MULTILINE | re.IGNORECASE)
    copy = deck.with_name("early_" + deck.name)
    copy.write_text(changed)
    sys.argv[-1] = copy.name
if mode == "silent":
    text = "\\n".join(line for line in text.splitlines() if "stop probe" not in line
                      and not line.startswith("print time"))
    copy = deck.with_name("silent_" + deck.name)
    copy.write_text(text + "\\n")
    sys.argv[-1] = copy.name

if mode == "nothing":
    print("stand-in: no run")
    sys.exit(0)
done = subprocess.run([REAL, *sys.argv[1:]])

if mode == "cut":
    # the raw file keeps its points up to keep times the stop time
    for raw in Path(".").glob("*.raw"):
        blob = raw.read_bytes()
        start = blob.index(b"Binary:\\n") + len(b"Binary:\\n")
        count = int(re.search(rb"No\\. Variables: *(\\d+)", blob).group(1))
        points = int(re.search(rb"No\\. Points: *(\\d+)", blob).group(1))
        import struct
        width = 8 * count
        kept = 0
        for point in range(points):
            time = struct.unpack_from("<d", blob, start + point * width)[0]
            if time > keep * {stop!r}:
                break
            kept += 1
        header = re.sub(rb"No\\. Points: *\\d+", b"No. Points: %d" % kept, blob[:start], count=1)
        raw.write_bytes(header + blob[start:start + kept * width])
sys.exit(0)
'''


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    real = shutil.which("ngspice")
    if real is None:
        pytest.fail("no ngspice on PATH")
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(STAND_IN.format(python=shutil.which("python3"), real=real, stop=STOP))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def mode(name, keep=0.5):
        monkeypatch.setenv("STAND_IN_MODE", name)
        monkeypatch.setenv("STAND_IN_KEEP", str(keep))
    return mode


# ------------------------------------------------------------------------------
# runs through the stand-in
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("deck", [RC, RC_CARD])
def test_whole_run_passes(stand_in, tmp_path, deck):
    stand_in("whole")
    text, _ = ngspice.run(deck, "rc", tmp_path / "run")
    assert "stop check: transient 1 (tran1) ends at 3e-09 s of 3e-09 s" in text
    assert "stop check: rc.raw plot 0 ends at 3e-09 s of 3e-09 s" in text
    assert rawfile.last(tmp_path / "run" / "rc.raw").time[-1] == pytest.approx(STOP)


@pytest.mark.parametrize("deck", [RC, RC_CARD])
def test_raw_file_cut_part_way_fails(stand_in, tmp_path, deck):
    stand_in("cut", keep=0.5)
    with pytest.raises(SimulationError, match=r"rc.raw plot 0 ends at 1.49\d*e-09 s, short of its "
                                              r"stop 3e-09 s"):
        ngspice.run(deck, "rc", tmp_path)
    assert "stop check failed" in (tmp_path / "rc.log").read_text()


def test_raw_file_just_short_fails(stand_in, tmp_path):
    stand_in("cut", keep=0.998)
    with pytest.raises(SimulationError, match="rc.raw plot 0 ends at 2.99[0-9e-]* s, short"):
        ngspice.run(RC, "rc", tmp_path)


def test_raw_file_within_the_margin_passes(stand_in, tmp_path):
    stand_in("cut", keep=0.9995)
    text, _ = ngspice.run(RC, "rc", tmp_path)
    assert re.search(r"rc.raw plot 0 ends at 2.99[789]\d*e-09 s of 3e-09 s", text)


@pytest.mark.parametrize("deck", [RC, RC_CARD, RC_MEASURE])
def test_transient_ended_early_fails(stand_in, tmp_path, deck):
    stand_in("early", keep=0.5)
    with pytest.raises(SimulationError, match=r"transient 1 ends at 1.5e-09 s, short of its stop "
                                              r"3e-09 s"):
        ngspice.run(deck, "rc", tmp_path)


def test_run_that_writes_nothing_fails_beside_a_stale_raw_file(stand_in, tmp_path):
    stand_in("whole")
    ngspice.run(RC, "rc", tmp_path)
    stand_in("nothing")
    with pytest.raises(SimulationError, match="transient 1 printed no end.*rc.raw: no such raw file"):
        ngspice.run(RC, "rc", tmp_path)


def test_run_without_its_probes_fails(stand_in, tmp_path):
    stand_in("silent")
    with pytest.raises(SimulationError, match="transient 1 printed no end"):
        ngspice.run(RC, "rc", tmp_path)


# ------------------------------------------------------------------------------
# decks without a raw file or a transient
# ------------------------------------------------------------------------------
def test_measure_deck_states_it_writes_no_raw_file(tmp_path):
    text, _ = ngspice.run(RC_MEASURE, "rc", tmp_path)
    assert "stop check: transient 1 (tran1) ends at 3e-09 s of 3e-09 s" in text
    assert "stop check: the deck writes no transient raw file" in text


def test_operating_point_deck_has_no_stop_time(tmp_path):
    text, _ = ngspice.run(RC_OP, "rc", tmp_path)
    assert "stop check: no transient (op), no stop time" in text


def test_two_transients_each_checked(stand_in, tmp_path):
    deck = RC.replace("write rc.raw v(out) v(in)", textwrap.dedent("""\
        write rc.raw v(out) v(in)
        set appendwrite
        tran 1p 2n 0 1p
        write rc.raw v(out) v(in)"""))
    stand_in("whole")
    text, _ = ngspice.run(deck, "rc", tmp_path)
    assert "transient 2 (tran2) ends at 2e-09 s of 2e-09 s" in text
    assert "rc.raw plot 1 ends at 2e-09 s of 2e-09 s" in text

    stand_in("early", keep=0.5)
    with pytest.raises(SimulationError, match=r"transient 2 ends at 1e-09 s.*rc.raw plot 1 ends at "
                                              r"1e-09 s"):
        ngspice.run(deck, "rc", tmp_path)


# ------------------------------------------------------------------------------
# deck plan
# ------------------------------------------------------------------------------
def test_plan_reads_each_stop():
    found = ngspice.plan(RC_CARD)
    assert found.analyses == ["tran"] and found.stops == [pytest.approx(3e-9)]
    assert found.writes == {"rc.raw": [("tran", pytest.approx(3e-9))]}
    assert found.text.count("stop probe 1") == 1


def test_plan_names_analyses_without_a_stop():
    deck = RC_OP.replace("print v(out)", "dc v1 0 1 0.1\nwrite sweep.raw v(out)\nac dec 1 1 10")
    found = ngspice.plan(deck)
    assert found.analyses == ["op", "dc", "ac"] and found.stops == []
    assert found.writes == {"sweep.raw": [("dc", None)]}


def test_plan_overwrite_and_append():
    deck = RC.replace("write rc.raw v(out) v(in)", textwrap.dedent("""\
        write rc.raw v(out)
        op
        write rc.raw v(out)
        set appendwrite
        tran 1p 4n
        write rc.raw v(out)"""))
    found = ngspice.plan(deck)
    assert found.writes == {"rc.raw": [("op", None), ("tran", pytest.approx(4e-9))]}
    assert found.stops == [pytest.approx(3e-9), pytest.approx(4e-9)]


def test_plan_stops_at_quit():
    deck = RC.replace("set filetype=binary", "op\nquit")
    found = ngspice.plan(deck)
    assert found.analyses == ["op"] and found.writes == {}
    assert "stop probe" not in found.text


@pytest.mark.parametrize("change, message", [
    (lambda deck: deck.replace("tran 1p 3n 0 1p", "tran 1p {stop}"), "not a number"),
    (lambda deck: deck.replace("tran 1p 3n 0 1p", "tran 1p"), "without a stop time"),
    (lambda deck: deck.replace("tran 1p 3n 0 1p", "echo none"), "written before any analysis"),
    (lambda deck: deck.replace(".control\n", ".control\nrepeat 2\n").replace(".endc", "end\n.endc"),
     "can't follow 'repeat'"),
    (lambda deck: deck.replace("write rc.raw", "setplot const\nwrite rc.raw"),
     "can't follow 'setplot'"),
    (lambda deck: deck.replace(".control", ".tran 1p 3n\n.control").replace("tran 1p 3n 0 1p", "run")
     .replace(".tran 1p 3n", ".tran 1p 3n\n.op"), "exactly one analysis card"),
    (lambda deck: deck.split(".control")[0] + ".tran 1p 3n\n.end\n", "outside a .control block"),
    (lambda deck: deck.replace("tran 1p 3n 0 1p", "echo none").replace("write rc.raw v(out) v(in)", ""),
     "states no analysis"),
])
def test_plan_refuses_what_it_cannot_follow(change, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.plan(change(RC))


@pytest.mark.parametrize("text, value", [
    ("3n", 3e-9), ("2.85u", 2.85e-6), ("6.25p", 6.25e-12), ("1e-9", 1e-9), ("3.5000e-06", 3.5e-6),
    ("10ns", 1e-8), ("1meg", 1e6), ("2MEG", 2e6), ("5m", 5e-3), (".5u", 0.5e-6),
    ("{stop}", None), ("$&stop", None), ("", None),
])
def test_spice_number(text, value):
    if value is None:
        assert ngspice.spice_number(text) is None
    else:
        assert ngspice.spice_number(text) == pytest.approx(value, rel=1e-12)
