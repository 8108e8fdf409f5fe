# ------------------------------------------------------------------------------
# test_benchrun.py  bench commands taken from the sign-off configuration
# ------------------------------------------------------------------------------
import sys

from model import benchrun


def test_lock500_bench_runs_the_loop_script():
    assert benchrun.configured("lock500") == [sys.executable, "bench/loop.py", "--low"]


def test_unknown_bench_has_no_command():
    assert benchrun.configured("nobench") is None
