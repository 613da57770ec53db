import json
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import fresh_folder, sizing
from knitshift import bench

ROOT = Path(__file__).resolve().parent.parent


# The searches and picks shared with the sign-off benches are tested in tests/test_bench.py.


@pytest.fixture
def build(request):
    return fresh_folder(request, "tests-sizing")


CELL_CDL = ROOT / "cells" / "kn_tspc_dff_1" / "kn_tspc_dff_1.cdl"


# Retention cases

ALL_CHANGES = list(sizing.CHANGE_TIMES) + [sizing.HOLD_START]
NS = sizing.NS


# Hold limits per stored value in ns, None for a value that holds past the search limit
@pytest.mark.parametrize("limits, low, high", [
    ({("low", 0): 30, ("low", 1): None, ("high", 0): 60, ("high", 1): 20}, ("low", 0), ("high", 1)),
    ({("low", 0): None, ("low", 1): 30, ("high", 0): 20, ("high", 1): 60}, ("low", 1), ("high", 0)),
])
def test_retention_reports_the_least_case(monkeypatch, build, limits, low, high):
    def passes(folder, corner, level, value, hold, plain, change, counter):
        limit = limits[(level, value)]
        return limit is None or hold <= limit * sizing.NS

    monkeypatch.setattr(sizing, "retention_passes", passes)
    result = sizing.retention("fast", CELL_CDL, build=build)
    for change in ALL_CHANGES:
        case = sizing.case_name(change)
        assert result["low_ns"] == result["{}_q{}_{}_ns".format(*low, case)]
        assert result["high_ns"] == result["{}_q{}_{}_ns".format(*high, case)]
    assert 29 < result["low_ns"] <= 30 and 19 < result["high_ns"] <= 20


def ns(value):
    return round(value / NS, 6)


def schedule(level, value, change, hold=200 * NS):
    phases, d_initial, changes, window, end_time, end_value, stop = \
        sizing.retention_schedule(level, value, hold, False, change)
    return {
        "phases": [(clock, ns(duration)) for clock, duration in phases],
        "d_initial": d_initial,
        "changes": [(ns(time), d) for time, d in changes],
        "window": (ns(window[0]), ns(window[1])),
        "end_time": ns(end_time),
        "end_value": end_value,
        "stop": ns(stop),
    }


def test_change_times_meet_both_edges_of_the_opposite_level():
    assert min(sizing.CHANGE_TIMES) == pytest.approx(sizing.SETTLE)
    assert max(sizing.CHANGE_TIMES) == pytest.approx(bench.OPPOSITE_PHASE - sizing.SETTLE)
    assert len(sizing.CHANGE_TIMES) >= 5
    assert list(sizing.CHANGE_TIMES) == sorted(set(sizing.CHANGE_TIMES))


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("change", [0.5, 15, 49.5])
def test_low_schedule_changes_d_in_the_opposite_level(value, change):
    # stores at 6 ns, high 50 ns, low 200 ns from 56 ns, next rising edge at 256 ns
    assert schedule("low", value, change * NS) == {
        "phases": [(0, 2), (1, 2), (0, 2), (1, 50), (0, 200), (1, 2)],
        "d_initial": value,
        "changes": [(6 + change, 1 - value), (56.5, value)],
        "window": (6.5, 256.5),
        "end_time": 256.5,
        "end_value": value,
        "stop": 258,
    }


@pytest.mark.parametrize("value", [0, 1])
def test_low_schedule_changes_d_after_the_hold_starts(value):
    assert schedule("low", value, sizing.HOLD_START) == {
        "phases": [(0, 2), (1, 2), (0, 2), (1, 50), (0, 200), (1, 2)],
        "d_initial": value,
        "changes": [(56.5, 1 - value)],
        "window": (6.5, 256),
        "end_time": 256.5,
        "end_value": 1 - value,
        "stop": 258,
    }


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("change", [0.5, 15, 49.5])
def test_high_schedule_changes_d_in_the_opposite_level(value, change):
    # low 50 ns from 4 ns, stores at 54 ns, high 200 ns, low 50 ns, next rising edge at 304 ns
    assert schedule("high", value, change * NS) == {
        "phases": [(0, 2), (1, 2), (0, 50), (1, 200), (0, 50), (1, 2)],
        "d_initial": 1 - value,
        "changes": [(4 + change, value)],
        "window": (54.5, 304.5),
        "end_time": 304.5,
        "end_value": value,
        "stop": 306,
    }


@pytest.mark.parametrize("value", [0, 1])
def test_high_schedule_changes_d_after_the_hold_starts(value):
    assert schedule("high", value, sizing.HOLD_START) == {
        "phases": [(0, 2), (1, 2), (0, 50), (1, 200), (0, 50), (1, 2)],
        "d_initial": 1 - value,
        "changes": [(4.5, value), (54.5, 1 - value)],
        "window": (54.5, 304),
        "end_time": 304.5,
        "end_value": 1 - value,
        "stop": 306,
    }


@pytest.mark.parametrize("level", ["low", "high"])
@pytest.mark.parametrize("change", ALL_CHANGES)
def test_every_case_checks_q_from_the_store_to_the_next_active_edge(level, change):
    hold = 300 * NS
    phases, _, changes, window, end_time, end_value, _ = \
        sizing.retention_schedule(level, 1, hold, False, change)
    edges, _ = sizing.clock_phases(phases)
    store, end = edges[3][0], edges[5][0]
    assert [level for _, level in edges[3:]] == [1, 0, 1]
    assert window[0] == store + sizing.SETTLE
    assert window[1] >= end and end_time == end + sizing.SETTLE
    assert end_value == changes[-1][1]

    # no D change comes within 0.5 ns of a clock edge
    for time, _ in changes:
        assert min(abs(time - edge) for edge, _ in edges) >= sizing.SETTLE * (1 - 1e-9)


@pytest.mark.parametrize("change", [
    bench.OPPOSITE_PHASE - sizing.SETTLE + 1 * sizing.PS,
    bench.OPPOSITE_PHASE + 1 * sizing.PS,
    sizing.SETTLE - 1 * sizing.PS,
    float("nan"),
    None,
    "15",
])
@pytest.mark.parametrize("level", ["low", "high"])
def test_change_outside_the_opposite_level_is_refused(level, change):
    with pytest.raises(sizing.BenchError, match="not within the opposite level"):
        sizing.retention_schedule(level, 1, 100 * NS, False, change)


@pytest.mark.parametrize("level, phases", [
    ("low", [(0, 2), (1, 2), (0, 2), (1, 2), (0, 200), (1, 2)]),
    ("high", [(0, 2), (1, 2), (0, 2), (1, 200), (0, 2), (1, 2)]),
])
def test_plain_schedule_holds_d(level, phases):
    found = sizing.retention_schedule(level, 1, 200 * NS, True)
    assert [(clock, ns(duration)) for clock, duration in found[0]] == phases
    assert found[1:3] == (1, [])
    assert found[5] == 1


# Q at 0.2, 0.8 VDD over the window, Q at the end check, stored and end value, pass
@pytest.mark.parametrize("qmin, qmax, qend, level, change, value, passes", [
    (0.8, 1.0, 1.0, "low", 15 * NS, 1, True),
    (0.4, 1.0, 1.0, "low", 15 * NS, 1, False),
    (0.8, 1.0, 0.0, "low", 15 * NS, 1, False),
    (0.0, 0.2, 1.0, "high", sizing.HOLD_START, 0, True),
    (0.0, 0.6, 1.0, "high", sizing.HOLD_START, 0, False),
    (0.0, 0.2, 0.0, "high", sizing.HOLD_START, 0, False),
])
def test_retention_passes_judges_the_window_and_the_end(monkeypatch, build, qmin, qmax, qend,
                                                        level, change, value, passes):
    vdd = sizing.CORNERS["fast"].vdd
    window = sizing.retention_schedule(level, value, 100 * NS, False, change)[3]
    seen = []

    def simulate(folder, name, corner, deck, values, measures):
        seen.extend(measures)
        return {"qmin": qmin * vdd, "qmax": qmax * vdd, "qend": qend * vdd}

    monkeypatch.setattr(sizing, "simulate", simulate)
    assert sizing.retention_passes(build, "fast", level, value, 100 * NS, False, change, [0]) \
        is passes
    assert f"FROM={window[0]:.12e} TO={window[1]:.12e}" in seen[0]


def case_limits(worst, worst_ns, others_ns):
    """Hold limits in ns of every case, the worst case at worst_ns."""
    limits = {(level, value, change): others_ns
              for level in ("low", "high") for value in (0, 1) for change in ALL_CHANGES}
    limits.update({case: worst_ns for case in worst})
    return limits


@pytest.mark.parametrize("worst, worst_keys", [
    ([("low", 1, 45 * NS), ("high", 0, sizing.HOLD_START)], ["low_q1_d45ns", "high_q0_dhold"]),
    ([("low", 0, sizing.HOLD_START), ("high", 1, 0.5 * NS)], ["low_q0_dhold", "high_q1_d0.5ns"]),
])
@pytest.mark.parametrize("worst_ns, others_ns", [(30, 60), (60, None)])
def test_retention_reports_the_least_over_all_cases(monkeypatch, build, worst, worst_keys,
                                                    worst_ns, others_ns):
    limits = case_limits(worst, worst_ns, others_ns)

    def passes(folder, corner, level, value, hold, plain, change, counter):
        limit = limits[(level, value, change)]
        return limit is None or hold <= limit * NS

    monkeypatch.setattr(sizing, "retention_passes", passes)
    result = sizing.retention("fast", CELL_CDL, build=build)
    assert len(result) == len(limits) + 2
    for key, level in zip(worst_keys, ("low", "high")):
        assert result[f"{level}_ns"] == result[f"{key}_ns"]
        assert worst_ns - 1 < result[f"{level}_ns"] <= worst_ns
        others = [figure for name, figure in result.items()
                  if name.startswith(level + "_q") and name != f"{key}_ns"]
        expected = "above 1000 ns" if others_ns is None else None
        for figure in others:
            if expected:
                assert figure == expected
            else:
                assert worst_ns < figure <= others_ns


def test_retention_limit_just_past_the_opposite_level(monkeypatch, build):
    # one case holds 50.5 ns and every other one far longer
    limits = case_limits([("high", 1, 49.5 * NS)], 50.5, None)

    def passes(folder, corner, level, value, hold, plain, change, counter):
        limit = limits[(level, value, change)]
        return limit is None or hold <= limit * NS

    monkeypatch.setattr(sizing, "retention_passes", passes)
    result = sizing.retention("fast", CELL_CDL, build=build)
    assert 50 < result["high_ns"] <= 50.5
    assert result["high_q1_d49.5ns_ns"] == result["high_ns"]
    assert result["low_ns"] == "above 1000 ns"


def test_retention_fails_when_one_case_fails(monkeypatch, build):
    def passes(folder, corner, level, value, hold, plain, change, counter):
        if (level, value, change) == ("high", 0, 30 * NS):
            raise sizing.BenchError("step03.log: missing from the log: qend")
        return True

    monkeypatch.setattr(sizing, "retention_passes", passes)
    with pytest.raises(sizing.BenchError, match="retention fast high_q0_d30ns: step03.log: missing from the log: qend"):
        sizing.retention("fast", CELL_CDL, build=build)


def test_retention_reports_a_case_that_fails_at_the_shortest_hold(monkeypatch, build):
    def passes(folder, corner, level, value, hold, plain, change, counter):
        return (level, value, change) != ("low", 1, 49.5 * NS)

    monkeypatch.setattr(sizing, "retention_passes", passes)
    result = sizing.retention("fast", CELL_CDL, build=build)
    assert result["low_q1_d49.5ns_ns"] == "below 1 ns"
    assert result["low_ns"] == "below 1 ns"
    assert result["high_ns"] == "above 1000 ns"


@pytest.mark.parametrize("times", [(sizing.BELOW, 3e-8, None), (None, 3e-8, sizing.BELOW)])
def test_least_hold_time_below_the_search(times):
    assert sizing.least_hold_time(times) is sizing.BELOW


def test_plain_retention_keeps_one_case_per_value(monkeypatch, build):
    seen = []

    def passes(folder, corner, level, value, hold, plain, change, counter):
        seen.append((level, value, plain, change))
        return hold <= 40 * NS

    monkeypatch.setattr(sizing, "retention_passes", passes)
    result = sizing.retention("fast", CELL_CDL, plain=True, build=build)
    assert sorted(result) == ["high_ns", "high_q0_ns", "high_q1_ns", "low_ns", "low_q0_ns", "low_q1_ns"]
    assert {case for case in seen} == {(level, value, True, None)
                                       for level in ("low", "high") for value in (0, 1)}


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
    vdd = sizing.CORNERS["slow"].vdd

    def simulate(folder, name, corner, deck, values, measures):
        assert len(measures) == sizing.TOGGLE_CYCLES == len(levels)
        return {f"q{k}": level * vdd for k, level in enumerate(levels)}

    monkeypatch.setattr(sizing, "simulate", simulate)
    assert sizing.toggle_passes(build, "slow", 4e9, [0]) is passes


# The flip-flop under test

def test_dut_wraps_the_cell_by_pin_name(build):
    sizing.prepare_folder(build / "wrap", CELL_CDL)
    lines = (build / "wrap/dut.sp").read_text().splitlines()
    assert lines[-3:] == [".SUBCKT dut D CLK Q VDD VSS", "Xcell D CLK Q VDD VSS kn_tspc_dff_1", ".ENDS"]


def test_dut_without_the_flip_flop_pins(build):
    with pytest.raises(sizing.BenchError, match="kn_test_1 has no pin D, CLK, Q"):
        sizing.prepare_folder(build / "wrap", ROOT / "tests/cases/kn_test_1.cdl")


# Time resolution of long holds

def test_ramp_after_a_10_ms_hold_keeps_its_width():
    # With seven digits, a 50 ps ramp after 10 ms collapsed to nothing.
    lines = sizing.pwl(0.0, [(10e-3, 1.0)]).splitlines()
    times = [float(line.split()[1]) for line in lines]
    assert times[2] - times[1] == pytest.approx(bench.SOURCE_RAMP, rel=1e-3)


def test_toggle_run_stops_between_clock_edges(monkeypatch, build):
    seen = {}

    def simulate(folder, name, corner, deck, values, measures):
        seen.update(values)
        return {f"q{k}": (k % 2) * 1.0 for k in range(sizing.TOGGLE_CYCLES)}

    monkeypatch.setattr(sizing, "simulate", simulate)
    sizing.toggle_passes(build, "slow", 4e9, [0])
    edges = (float(seen["STOP"]) - float(seen["DELAY"])) / float(seen["PERIOD"]) * 2
    assert abs(edges - round(edges)) > 0.25


# The shared ngspice runner

TOGGLE_VALUES = {"DELAY": "1e-10", "RAMP": "1e-11", "WIDTH": "1e-10", "PERIOD": "2e-10",
                 "STEP": "1e-12", "STOP": "1e-9"}
TOGGLE_MEASURES = [".meas tran q0 FIND v(q) AT=5e-10", ".meas tran q1 FIND v(q) AT=7e-10"]


# The figures the bench used before it read its corners from the specification
@pytest.mark.parametrize("corner, section, lines", [
    ("typ", "mos_tt", [".temp 25", ".param vdd=1.2"]),
    ("slow", "mos_ss", [".temp 125", ".param vdd=1.08"]),
    ("fast", "mos_ff", [".temp -40", ".param vdd=1.32"]),
])
def test_deck_takes_its_corner_from_the_runner(corner, section, lines):
    deck = sizing.deck_text("step01", corner, "toggle.sp", TOGGLE_VALUES, TOGGLE_MEASURES).splitlines()
    assert deck[1].endswith(f"/cornerMOSlv.lib {section}")
    assert deck[2:4] == lines
    assert f".include {sizing.spice.stdcell_netlist()}" in deck
    assert ".include dut.sp" in deck
    assert ".options gmin=1e-15 reltol=1e-4" in deck
    assert deck[-3:] == TOGGLE_MEASURES + [".end"]


def test_simulate_hands_the_deck_to_the_runner(monkeypatch, build):
    seen = {}

    def run(folder, name, deck, expected):
        seen.update(folder=folder, name=name, deck=deck, expected=expected)
        return {"q0": 0.0, "q1": 1.2}

    monkeypatch.setattr(sizing.spice, "run", run)
    measures = [".meas tran Q0 FIND v(q) AT=5e-10", TOGGLE_MEASURES[1]]
    values = sizing.simulate(build, "step01", "typ", "toggle.sp", TOGGLE_VALUES, measures)
    assert values == {"q0": 0.0, "q1": 1.2}
    assert seen["folder"] == build and seen["name"] == "step01"
    assert seen["expected"] == ["q0", "q1"]
    assert seen["deck"] == sizing.deck_text("step01", "typ", "toggle.sp", TOGGLE_VALUES, measures)


def test_simulate_reports_a_runner_failure_as_a_bench_error(monkeypatch, build):
    def run(folder, name, deck, expected):
        raise sizing.spice.SimulationError(f"{folder / name}.log: missing from the log: q1")

    monkeypatch.setattr(sizing.spice, "run", run)
    with pytest.raises(sizing.BenchError, match=r"step01.log: missing from the log: q1$"):
        sizing.simulate(build, "step01", "typ", "toggle.sp", TOGGLE_VALUES, TOGGLE_MEASURES)


def test_ngspice_slots_are_the_workers():
    slots = sizing.spice.workers()
    taken = 0
    while taken <= slots and sizing.ngspice_slots.acquire(blocking=False):
        taken += 1
    for _ in range(taken):
        sizing.ngspice_slots.release()
    assert taken == slots


def test_simulate_runs_as_many_decks_at_once_as_there_are_workers(monkeypatch, build):
    slots = sizing.spice.workers()
    together = threading.Barrier(slots, timeout=120)
    lock = threading.Lock()
    state = {"running": 0, "most": 0, "calls": 0}

    # The first runs wait for each other, so they can only pass if all slots are open.
    def run(folder, name, deck, expected):
        with lock:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
            state["calls"] += 1
            first = state["calls"] <= slots
        if first:
            together.wait()
        with lock:
            state["running"] -= 1
        return {name: 1.0 for name in expected}

    monkeypatch.setattr(sizing.spice, "run", run)
    with ThreadPoolExecutor(max_workers=slots + 4) as pool:
        jobs = [pool.submit(sizing.simulate, build, f"step{k:02d}", "typ", "toggle.sp",
                            TOGGLE_VALUES, TOGGLE_MEASURES) for k in range(slots + 4)]
        for job in jobs:
            job.result()
    assert state["most"] == slots
