# ------------------------------------------------------------------------------
# test_deckstats.py  ngspice statistics and instrumented decks
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from model import deckstats
from model.ngspice import SimulationError

LOG = """Note: run
Total iterations = 56970
Transient iterations = 56963
Circuit Equations = 1660
Transient timepoints = 16787
Accepted timepoints = 16787
Rejected timepoints = 12
Total analysis time (seconds) = 37.402
Transient analysis time = 37.1508
Transient iterations for the last time point = 3
"""

DECK = """* phase response run prc21
.include /work/build/bench/model_fit/ff.run22524/header.spice
.include /work/build/bench/model_fit/ff.run22524/cells.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.tran 6.25e-12 1.04317866e-07 0 6.25e-12
.control
run
.endc
.end
"""


def test_statistics_of_a_transient_log():
    found = deckstats.statistics(LOG)
    assert found["points"] == 16787 and found["rejected"] == 12
    assert found["tran_iterations"] == 56963 and found["iterations"] == 56970
    assert found["tran_s"] == pytest.approx(37.1508)
    assert found["analysis_s"] == pytest.approx(37.402)


def test_statistics_missing_or_truncated_fail():
    with pytest.raises(SimulationError, match="0 times"):
        deckstats.statistics("")
    with pytest.raises(SimulationError, match="Rejected timepoints"):
        deckstats.statistics(LOG[: LOG.index("Rejected")])
    with pytest.raises(SimulationError, match="2 times"):
        deckstats.statistics(LOG + LOG)


def test_instrumented_deck_reads_the_scratch_folder():
    text = deckstats.instrumented(DECK, Path("/scratch"))
    assert ".include /scratch/header.spice" in text
    assert ".include /scratch/cells.spice" in text
    assert "sky130_fd_sc_hd.spice" in text and "ff.run22524" not in text
    assert "run\nrusage all\n.endc" in text


def test_deck_without_control_fails():
    with pytest.raises(SimulationError, match="no single .endc"):
        deckstats.instrumented(DECK.replace(".endc\n", ""), Path("/scratch"))


def test_simulated_time_of_both_tran_forms():
    assert deckstats.simulated(DECK) == pytest.approx(1.04317866e-07)
    assert deckstats.simulated("tran 5p 5.696875e-07 0 2.5e-11\n") == pytest.approx(5.696875e-07)
    assert deckstats.simulated("op\ndc vdf -0.6 0.605 0.01\n") == 0.0


def test_folder_without_header_fails(tmp_path):
    with pytest.raises(SimulationError, match="header.spice"):
        deckstats.measure(tmp_path)
