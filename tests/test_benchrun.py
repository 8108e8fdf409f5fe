# ------------------------------------------------------------------------------
# test_benchrun.py  bench commands taken from the sign-off configuration
# ------------------------------------------------------------------------------
import sys

from model import benchrun


def test_step_bench_runs_the_model_script():
    assert benchrun.configured("step") == [sys.executable, "bench/model_fit.py", "--step"]


def test_unknown_bench_has_no_command():
    assert benchrun.configured("nobench") is None
