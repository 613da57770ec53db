import importlib.util
import json
import re
import shutil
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


def test_parse_log_reads_a_value_before_targ_and_trig():
    text = "tq0                 =  1.250000e-09 targ=  2.000000e-09 trig=  7.500000e-10\n"
    assert sizing.parse_log(text, ["tq0"], "bench.log") == {"tq0": 1.25e-09}


def test_parse_log_value_with_trailing_letters():
    with pytest.raises(sizing.BenchError, match="measures missing"):
        sizing.parse_log("tq0 = 1e-9abc\n", ["tq0"], "bench.log")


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


@pytest.mark.parametrize("line", ["tq0 = -", "tq0 = 1.2.3"])
def test_parse_log_unreadable_value(line):
    with pytest.raises(sizing.BenchError) as error:
        sizing.parse_log(f"{line}\n", ["tq0"], "bench.log")
    assert "measure tq0 is not a number" in str(error.value)
    assert "bench.log" in str(error.value)
    assert line in str(error.value)


def test_parse_log_negative_exponent_value():
    assert sizing.parse_log("tq0 = -1.5e-10\n", ["tq0"], "bench.log") == {"tq0": -1.5e-10}


# Picks over the cases

@pytest.mark.parametrize("times, least", [
    ((3e-8, 5e-8), 3e-8),
    ((5e-8, 3e-8), 3e-8),
    ((None, 4e-8), 4e-8),
    ((4e-8, None), 4e-8),
    ((None, None), None),
])
def test_least_hold_time(times, least):
    assert sizing.least_hold_time(times) == least


@pytest.mark.parametrize("times", [(), (float("nan"), 3e-8), (3e-8, float("nan")), (3e-8, "3e-8"), (0.0, 3e-8)])
def test_least_hold_time_bad_cases(times):
    with pytest.raises(sizing.BenchError):
        sizing.least_hold_time(times)


@pytest.mark.parametrize("excursions, worst", [
    ((2.5, 7.0), 7.0),
    ((7.0, 2.5), 7.0),
    ((-0.1, -0.3), -0.1),
    ((-0.3, -0.1), -0.1),
])
def test_worst_glitch(excursions, worst):
    assert sizing.worst_glitch(excursions) == worst


@pytest.mark.parametrize("excursions", [(), (float("nan"), 2.5), (2.5, float("nan")), (2.5, None)])
def test_worst_glitch_bad_cases(excursions):
    with pytest.raises(sizing.BenchError):
        sizing.worst_glitch(excursions)


@pytest.fixture
def build(request):
    """A fresh folder under build/tests-sizing for this test."""
    folder = ROOT / "build" / "tests-sizing" / re.sub(r"[^\w.-]+", "_", request.node.name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


CELL_CDL = ROOT / "cells" / "kn_tspc_dff_1" / "kn_tspc_dff_1.cdl"


# Hold limits per case in ns, None for a case that holds past the search limit
@pytest.mark.parametrize("limits, low, high", [
    ({("low", 0): 30, ("low", 1): None, ("high", 0): 60, ("high", 1): 20}, ("low", 0), ("high", 1)),
    ({("low", 0): None, ("low", 1): 30, ("high", 0): 20, ("high", 1): 60}, ("low", 1), ("high", 0)),
])
def test_retention_reports_the_least_case(monkeypatch, build, limits, low, high):
    def passes(folder, corner, level, value, hold, plain, counter):
        limit = limits[(level, value)]
        return limit is None or hold <= limit * sizing.NS

    monkeypatch.setattr(sizing, "retention_passes", passes)
    result = sizing.retention("fast", CELL_CDL, build=build)
    assert result["low_ns"] == result["{}_q{}_ns".format(*low)]
    assert result["high_ns"] == result["{}_q{}_ns".format(*high)]
    assert 29 < result["low_ns"] <= 30 and 19 < result["high_ns"] <= 20


@pytest.mark.parametrize("excursions", [
    {(0, "inverter"): 3.0, (0, "ramp"): 1.0, (1, "inverter"): 2.0, (1, "ramp"): 0.5},
    {(0, "inverter"): 0.5, (0, "ramp"): 2.0, (1, "inverter"): 1.0, (1, "ramp"): 3.0},
])
def test_glitch_reports_the_greatest_case(monkeypatch, build, excursions):
    monkeypatch.setattr(sizing, "glitch_run",
                        lambda folder, corner, value, driver: excursions[(value, driver)])
    assert sizing.glitch("fast", CELL_CDL, build=build)["worst_pct"] == 3.0


# Earlier results of a failed run

def stale_result(build, cdl, bench, case):
    result = build / Path(cdl).stem / f"{bench}.json"
    log = sizing.bench_folder(build, Path(cdl), "fast", bench) / case / "stale.log"
    log.parent.mkdir(parents=True)
    result.write_text('{"results": {"fast": {"worst_pct": 1.0}}}\n')
    log.write_text("earlier run\n")
    return result, log


def test_run_folder_is_emptied(build):
    _, log = stale_result(build, CELL_CDL, "glitch", "q0")
    folder = sizing.run_folder("fast", "glitch", "q0", CELL_CDL, build)
    assert folder == log.parent
    assert not log.exists()
    assert (folder / "dut.sp").is_file()


@pytest.mark.parametrize("cdl, code", [
    (ROOT / "tests" / "cases" / "kn_missing_1.cdl", 2),
    (ROOT / "tests" / "cases" / "garbled_dff_1.cdl", 1),
])
def test_failed_run_leaves_no_earlier_result(build, cdl, code):
    result, log = stale_result(build, cdl, "glitch", "q0")
    assert sizing.main(["--bench", "glitch", "--corner", "fast", "--cdl", str(cdl)], build) == code
    assert not result.exists()
    assert not result.with_name(result.name + ".partial").exists()
    assert not log.exists()


def test_start_run_keeps_other_benches(build):
    result, log = stale_result(build, CELL_CDL, "toggle", "loop")
    sizing.start_run("glitch", ["fast"], CELL_CDL, build)
    assert result.exists() and log.exists()


@pytest.mark.parametrize("bench", sorted(sizing.BENCHES))
def test_every_bench_runs_in_its_emptied_folder(monkeypatch, build, bench):
    folders = []

    def refuse(folder, *arguments):
        folders.append(folder)
        raise sizing.BenchError("deck refused")

    monkeypatch.setattr(sizing, "simulate", refuse)
    result, log = stale_result(build, CELL_CDL, bench, "earlier_case")
    assert sizing.main(["--bench", bench, "--corner", "fast", "--cdl", str(CELL_CDL)], build) == 1
    assert folders
    bench_folder = sizing.bench_folder(build, CELL_CDL, "fast", bench)
    assert all(folder.parent == bench_folder for folder in folders)
    assert not result.exists() and not log.exists()


def test_result_written_only_when_every_corner_passes(monkeypatch, build):
    def bench(corner, cdl, build):
        if corner == failing:
            raise sizing.BenchError("deck refused")
        return {"worst_pct": 1.0}

    monkeypatch.setitem(sizing.BENCHES, "glitch", bench)
    arguments = ["--bench", "glitch", "--cdl", str(CELL_CDL)]
    result = build / CELL_CDL.stem / "glitch.json"

    failing = None
    assert sizing.main(arguments, build) == 0
    assert json.loads(result.read_text())["results"] == {corner: {"worst_pct": 1.0}
                                                         for corner in sizing.CORNER_ORDER}
    assert not result.with_name(result.name + ".partial").exists()

    failing = "slow"
    assert sizing.main(arguments, build) == 1
    assert not result.exists()


# Toggle judged on the sampled sequence

@pytest.mark.parametrize("levels, passes", [
    ([0, 1] * 8, True),
    ([1, 0] * 8, True),
    # two clocks a Q rise, as the broken divider of finding R12 gave
    ([0, 1, 1, 1] * 4, False),
    ([0, 1] * 7 + [1, 1], False),
    ([0, 1] * 7 + [0, 0.5], False),
])
def test_toggle_passes_only_on_alternating_samples(monkeypatch, build, levels, passes):
    vdd = sizing.CORNERS["slow"]["vdd"]

    def simulate(folder, name, corner, deck, values, measures):
        assert len(measures) == sizing.TOGGLE_CYCLES == len(levels)
        return {f"q{k}": level * vdd for k, level in enumerate(levels)}

    monkeypatch.setattr(sizing, "simulate", simulate)
    assert sizing.toggle_passes(build, "slow", 4e9, [0]) is passes
