import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("sizing_run", ROOT / "benches/sizing/run.py")
sizing = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sizing)


def test_parse_log_reads_every_measure():
    text = "tq0                 =  1.250000e-09\ncount = 16\n"
    assert sizing.parse_log(text, ["tq0", "count"], "bench.log") == {"tq0": 1.25e-09, "count": 16.0}


def test_parse_log_missing_measure():
    with pytest.raises(sizing.BenchError, match="measures missing: \\['count'\\]"):
        sizing.parse_log("tq0 = 1e-9\n", ["tq0", "count"], "bench.log")


@pytest.mark.parametrize("line", ["Error: no such vector q", "measure tq0 failed!"])
def test_parse_log_error_line(line):
    with pytest.raises(sizing.BenchError, match="ngspice reports"):
        sizing.parse_log(f"tq0 = 1e-9\n{line}\n", ["tq0"], "bench.log")


def test_parse_log_garbled_value():
    with pytest.raises(sizing.BenchError, match="measures missing"):
        sizing.parse_log("tq0 = not-a-number\n", ["tq0"], "bench.log")


@pytest.mark.parametrize("limit", [49.9, 50.1])
def test_bisect_brackets_the_limit(limit):
    found = sizing.bisect(lambda value: value <= limit, 1.0, 1000.0, 20, True)
    assert found <= limit < found * 1.01


def test_bisect_fails_at_the_passing_end():
    with pytest.raises(sizing.BenchError, match="fails already"):
        sizing.bisect(lambda value: False, 1.0, 1000.0, 10, True)


def test_bisect_beyond_the_range():
    assert sizing.bisect(lambda value: True, 1.0, 1000.0, 10, True) is None
