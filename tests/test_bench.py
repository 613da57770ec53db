import math
import os
from pathlib import Path

import pytest

from conftest import CASES, fresh_folder
from knitshift import bench

NS = bench.NS
VDD = 1.2
CELL = "kn_bench_dff_1"
FLIP_FLOP = ["D", "CLK", "Q", "VDD", "VSS"]
# Pin order of the kit's inverters
PINS = {CELL: FLIP_FLOP, "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_inv_4": ["Y", "A", "VDD", "VSS"]}

NETLIST = f"""* extracted cells
.subckt {CELL} D CLK Q VDD VSS
.ends
.subckt sg13g2_inv_4 Y A VDD VSS
.ends
"""
HEADER = """.lib /models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
"""
ROLES = ('clock = "CLK"\nedge = "rising"\ndata = "D"\noutput = "Q"\n'
         'loads_pf = [0.001, 0.004, 0.012, 0.03, 0.07]\n[clock_slope_ns]\ntyp = 2.0\n')


@pytest.fixture
def build(request):
    return fresh_folder(request, "tests-bench")


def write_roles(root, roles):
    """cells/CELL/char.toml under root for each cell and text given."""
    for cell, text in roles.items():
        folder = root / "cells" / cell
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "char.toml").write_text(text)


# The example Liberty with a max_transition of 0.1 ns on CLK, and of 0.3 ns on D so that the pins differ.
_before_clock, _clock = (CASES / "kn_example_dff_1.lib").read_text().replace("kn_example_dff_1", CELL).split(
    "pin (CLK)")
EXAMPLE_LIBERTY = _before_clock.replace("max_transition : 0.1;", "max_transition : 0.3;") + "pin (CLK)" + _clock


def write_liberty(root, corner="typ", text=EXAMPLE_LIBERTY):
    """liberty/CELL__CORNER.lib under root, as the slope bench reads it."""
    folder = root / "liberty"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}__{corner}.lib").write_text(text)


def arguments(build, bench_name, netlist=NETLIST, header=HEADER, roles=None):
    """Command line of one bench on a netlist, header and char.toml files written into the build folder;
    None leaves a file out. The slope bench also gets the corner typ and its Liberty."""
    netlist_path, header_path = build / "cells.spice", build / "header.spice"
    if netlist is not None:
        netlist_path.write_text(netlist)
    if header is not None:
        header_path.write_text(header)
    write_roles(build / "root", {CELL: ROLES} if roles is None else roles)
    argv = [bench_name, "--netlist", str(netlist_path), "--header", str(header_path),
            "--folder", str(build / "run"), "--root", str(build / "root")]
    if bench_name == "slope":
        write_liberty(build / "root")
        argv += ["--corner", "typ"]
    return argv


def run_main(capsys, argv):
    code = bench.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def setup(build, pins=PINS):
    return bench.Setup(build / "cells.spice", build / "header.spice", VDD, build, pins)


class FakeRun:
    """A Simulator that returns the given values, or values made from the measures, and keeps each run."""

    def __init__(self, values=None, pins=PINS):
        self.setup = bench.Setup(Path("cells.spice"), Path("header.spice"), VDD, Path("run"), pins)
        self.values = values
        self.circuits = []
        self.waves = []
        self.steps = []
        self.measures = []

    def __call__(self, circuit, title, waves, stop, step, maxstep, measures):
        self.circuits.append(circuit)
        self.waves.append(waves)
        self.steps.append((stop, step, maxstep))
        self.measures.append(measures)
        return self.values(measures) if callable(self.values) else self.values


# Search bounds through the command

def test_retention_held_at_the_limit_prints_1000(monkeypatch, build, capsys):
    monkeypatch.setattr(bench, "retention_passes", lambda run, cell, level, value, hold, change: True)
    code, out, err = run_main(capsys, arguments(build, "retention"))
    assert code == 0, err
    assert out == f"{CELL}_low_ns = 1000\n{CELL}_high_ns = 1000\n"


@pytest.mark.parametrize("level", ["low", "high"])
def test_retention_lost_at_the_shortest_hold_fails(monkeypatch, build, capsys, level):
    # one case loses its state at 1 ns and every other one holds past the limit
    def passes(run, cell, case_level, value, hold, change):
        if (case_level, value, change) == (level, 1, bench.HOLD_START):
            return hold < bench.SHORTEST_HOLD
        return True

    monkeypatch.setattr(bench, "retention_passes", passes)
    code, out, err = run_main(capsys, arguments(build, "retention"))
    assert code == 1
    assert out == ""
    assert f"with the clock {level} within 1 ns, the shortest hold of the search" in err


def test_retention_held_just_past_the_shortest_hold_prints_1(monkeypatch, build, capsys):
    monkeypatch.setattr(bench, "retention_passes",
                        lambda run, cell, level, value, hold, change: hold <= 1.001 * NS)
    code, out, err = run_main(capsys, arguments(build, "retention"))
    assert code == 0, err
    assert out == f"{CELL}_low_ns = 1\n{CELL}_high_ns = 1\n"


# Bench, patched search, greatest passing value and the printed line (None: exit 1)
@pytest.mark.parametrize("name, function, threshold, line", [
    ("toggle", "toggle_passes", bench.TOGGLE_HIGHEST, f"{CELL}_fmax_ghz = 20"),
    ("toggle", "toggle_passes", 1.001 * bench.TOGGLE_LOWEST, f"{CELL}_fmax_ghz = 1"),
    ("toggle", "toggle_passes", 0.999 * bench.TOGGLE_LOWEST, None),
    ("slope", "slope_passes", bench.SLOPE_GREATEST, f"{CELL}_clk_slew_ns = 10\n{CELL}_clk_slew_ratio = 100"),
    ("slope", "slope_passes", 1.001 * bench.SLOPE_LEAST, f"{CELL}_clk_slew_ns = 0.02\n{CELL}_clk_slew_ratio = 0.2"),
    ("slope", "slope_passes", 0.999 * bench.SLOPE_LEAST, None),
])
def test_search_bounds_through_the_command(monkeypatch, build, capsys, name, function, threshold, line):
    monkeypatch.setattr(bench, function, lambda run, cell, value: value <= threshold)
    code, out, err = run_main(capsys, arguments(build, name))
    if line is None:
        assert code == 1
        assert out == ""
        assert f"error: {name}: {CELL}" in err
    else:
        assert code == 0, err
        assert out == line + "\n"


# Bench, patched search, greatest passing value and figure name, in the figure's unit
@pytest.mark.parametrize("name, function, threshold, unit, figure", [
    ("toggle", "toggle_passes", 19.9, 1e9, "fmax_ghz"),
    ("toggle", "toggle_passes", 5.0, 1e9, "fmax_ghz"),
    ("slope", "slope_passes", 9.9, NS, "clk_slew_ns"),
    ("slope", "slope_passes", 0.5, NS, "clk_slew_ns"),
])
def test_search_finds_a_limit_inside_the_range(monkeypatch, build, capsys, name, function, threshold,
                                               unit, figure):
    monkeypatch.setattr(bench, function, lambda run, cell, value: value <= threshold * unit)
    code, out, err = run_main(capsys, arguments(build, name))
    assert code == 0, err
    found = figures(out)[f"{CELL}_{figure}"]
    assert threshold / 1.02 < found <= threshold


@pytest.mark.parametrize("hold_ns", [999, 300])
def test_retention_finds_the_hold_of_the_worst_case(monkeypatch, build, capsys, hold_ns):
    def passes(run, cell, level, value, hold, change):
        return (level, value, change) != ("low", 0, 30 * NS) or hold <= hold_ns * NS

    monkeypatch.setattr(bench, "retention_passes", passes)
    code, out, err = run_main(capsys, arguments(build, "retention"))
    assert code == 0, err
    found = figures(out)
    assert hold_ns / 1.01 < found[f"{CELL}_low_ns"] <= hold_ns
    assert found[f"{CELL}_high_ns"] == 1000


def test_retention_case_just_past_the_limit(monkeypatch):
    limit = {"hold": 0}
    monkeypatch.setattr(bench, "retention_passes",
                        lambda run, cell, level, value, hold, change: hold <= limit["hold"])
    limit["hold"] = 1001 * NS
    assert bench.retention_case(FakeRun(), CELL, "high", 0, 0.5 * NS) is None
    limit["hold"] = 999 * NS
    assert 990 * NS < bench.retention_case(FakeRun(), CELL, "high", 0, 0.5 * NS) <= 999 * NS
    limit["hold"] = 0.999 * NS
    assert bench.retention_case(FakeRun(), CELL, "high", 0, 0.5 * NS) is bench.BELOW


@pytest.mark.parametrize("level", ["low", "high"])
@pytest.mark.parametrize("limit_ns", [0.999, 1001])
def test_retention_case_just_past_the_limit_on_both_levels(monkeypatch, level, limit_ns):
    monkeypatch.setattr(bench, "retention_passes",
                        lambda run, cell, level, value, hold, change: hold <= limit_ns * NS)
    found = bench.retention_case(FakeRun(), CELL, level, 1, bench.HOLD_START)
    assert found is (None if limit_ns > 1000 else bench.BELOW)


def test_short_high_hold_that_fails_between_passing_holds(monkeypatch):
    # Lost at 2 ns to 5 ns only, as a short high hold of the paper's circuit is lost in the following low level.
    tried = []

    def passes(run, cell, level, value, hold, change):
        tried.append(hold)
        return not 2 * NS <= hold <= 5 * NS

    monkeypatch.setattr(bench, "retention_passes", passes)
    found = bench.retention_case(FakeRun(), CELL, "high", 1, bench.HOLD_START)
    assert 1.98 * NS < found < 2 * NS
    assert tried[:2] == [1 * NS, 3 * NS]


def test_short_high_hold_lost_at_the_first_rung(monkeypatch):
    monkeypatch.setattr(bench, "retention_passes",
                        lambda run, cell, level, value, hold, change: hold > 2 * NS)
    assert bench.retention_case(FakeRun(), CELL, "high", 0, 0.5 * NS) is bench.BELOW


def test_low_hold_tries_the_limit_alone(monkeypatch):
    tried = []

    def passes(run, cell, level, value, hold, change):
        tried.append(hold)
        return True

    monkeypatch.setattr(bench, "retention_passes", passes)
    assert bench.retention_case(FakeRun(), CELL, "low", 0, 0.5 * NS) is None
    assert tried == [bench.LONGEST_HOLD]


@pytest.mark.parametrize("level", ["low", "high"])
@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("short_ns", [0.25, 1])
def test_run_in_schedule(level, value, short_ns):
    hold = 100 * NS
    phases, d_initial, changes, window, end_time, end_value, stop = \
        bench.retention_schedule(level, value, hold, False, bench.RunIn(short_ns * NS))
    assert d_initial == 1 - value and end_value == value
    run_in = phases[2:2 + 2 * bench.RUN_IN_CYCLES]
    assert run_in == [(0, short_ns * NS), (1, short_ns * NS)] * bench.RUN_IN_CYCLES
    held = [duration for state, duration in phases if duration == hold]
    assert held == [hold] and (1 if level == "high" else 0) == [state for state, duration in phases
                                                               if duration == hold][0]
    edges, total = bench.clock_phases(phases)
    assert total == stop
    store = edges[-3][0]
    assert edges[-3][1] == 1 and edges[-1][1] == 1
    # D changes once, within the high level before the low level that precedes the storing edge
    assert changes == [(pytest.approx(store - 1.5 * short_ns * NS), value)]
    high = [time for time, state in edges if state == 1 and time < store][-1]
    assert high < changes[0][0] < high + short_ns * NS
    assert window == (store + bench.SETTLE, edges[-1][0] + bench.SETTLE) and end_time == window[1]
    if level == "high":
        assert phases[-3] == (1, hold) and phases[-2] == (0, bench.OPPOSITE_PHASE)
    else:
        assert phases[-2] == (0, hold)


@pytest.mark.parametrize("short", [0, -1 * NS, 2.5 * NS, "1ns"])
def test_run_in_level_out_of_range(short):
    with pytest.raises(bench.BenchError):
        bench.retention_schedule("low", 1, 100 * NS, False, bench.RunIn(short))


def test_retention_cases_cover_both_run_in_levels_for_every_level_and_value():
    for level in ("low", "high"):
        for value in (0, 1):
            found = [change.level for lv, vl, change in bench.RETENTION_CASES
                     if (lv, vl) == (level, value) and isinstance(change, bench.RunIn)]
            assert found == [0.25 * NS, 1 * NS]
    assert len(bench.RETENTION_CASES) == 2 * 2 * (len(bench.CHANGE_TIMES) + 1 + len(bench.RUN_IN_LEVELS))


@pytest.mark.parametrize("log_scale", [True, False])
@pytest.mark.parametrize("limit", [49.9, 50.1])
def test_bisect_brackets_the_limit(limit, log_scale):
    found = bench.bisect(lambda value: value <= limit, 1.0, 1000.0, 20, log_scale)
    assert found <= limit < found * 1.01


def test_bisect_fails_at_the_passing_end():
    with pytest.raises(bench.FailsAtStart, match="fails already"):
        bench.bisect(lambda value: value < 1.0, 1.0, 1000.0, 10, True)


def test_bisect_beyond_the_range():
    assert bench.bisect(lambda value: value <= 1000.0, 1.0, 1000.0, 10, True) is None


# Judging one run

EDGE = 1e-3


def retention_values(qmin, qmax, qend):
    return {"qmin": qmin * VDD, "qmax": qmax * VDD, "qend": qend * VDD}


# Q over the window and at the end check, in VDD; with HOLD_START the end value is the opposite one
@pytest.mark.parametrize("level, value, change, q, passes", [
    ("low", 1, 15 * NS, (0.5 + EDGE, 1.0, 0.5 + EDGE), True),
    ("low", 1, 15 * NS, (0.5 - EDGE, 1.0, 1.0), False),
    ("low", 1, 15 * NS, (0.5, 1.0, 1.0), False),
    ("low", 1, 15 * NS, (1.0, 1.0, 0.5 - EDGE), False),
    ("high", 0, 15 * NS, (0.0, 0.5 - EDGE, 0.5 - EDGE), True),
    ("high", 0, 15 * NS, (0.0, 0.5 + EDGE, 0.0), False),
    ("high", 0, 15 * NS, (0.0, 0.5, 0.0), False),
    ("high", 0, 15 * NS, (0.0, 0.0, 0.5 + EDGE), False),
    ("high", 1, bench.HOLD_START, (0.5 + EDGE, 1.0, 0.5 - EDGE), True),
    ("high", 1, bench.HOLD_START, (0.5 + EDGE, 1.0, 0.5 + EDGE), False),
    ("low", 0, bench.HOLD_START, (0.0, 0.5 - EDGE, 0.5 + EDGE), True),
    ("low", 0, bench.HOLD_START, (0.0, 0.5 - EDGE, 0.5 - EDGE), False),
])
def test_retention_passes_judges_q_against_half_vdd(level, value, change, q, passes):
    run = FakeRun(retention_values(*q))
    assert bench.retention_passes(run, CELL, level, value, 100 * NS, change) is passes
    window = bench.retention_schedule(level, value, 100 * NS, False, change)[3]
    assert f"FROM={window[0]:.12e} TO={window[1]:.12e}" in run.measures[0][0]


def toggle_samples(levels, high=1.0, low=0.0, last=None):
    """Samples of Q in volts, the last one replaced by last (in VDD) when given."""
    samples = [(high if level else low) * VDD for level in levels]
    if last is not None:
        samples[-1] = last * VDD
    return lambda measures: {f"q{k}": sample for k, sample in enumerate(samples)}


# High and low samples in VDD, and the last sample alone when given
HALF = bench.TOGGLE_CYCLES // 2


@pytest.mark.parametrize("levels, high, low, last, passes", [
    ([0, 1] * HALF, 0.8 + EDGE, 0.2 - EDGE, None, True),
    ([1, 0] * HALF, 0.8 + EDGE, 0.2 - EDGE, None, True),
    ([0, 1] * HALF, 0.8 - EDGE, 0.2 - EDGE, None, False),
    ([0, 1] * HALF, 0.8 + EDGE, 0.2 + EDGE, None, False),
    ([0, 1] * HALF, 1.0, 0.0, 0.8 - EDGE, False),
    ([1, 0] * HALF, 1.0, 0.0, 0.2 + EDGE, False),
    ([0, 1, 1, 1] * (HALF // 2), 1.0, 0.0, None, False),
    ([0, 1] * (HALF - 1) + [1, 1], 1.0, 0.0, None, False),
])
def test_toggle_passes_judges_each_sample(levels, high, low, last, passes):
    run = FakeRun(toggle_samples(levels, high, low, last))
    assert bench.toggle_passes(run, CELL, 4e9) is passes
    assert len(run.measures[0]) == bench.TOGGLE_CYCLES


# Q over the run in VDD and the excursion in percent, on the side of the other rail or beyond the stored one
@pytest.mark.parametrize("sharp", [True, False])
@pytest.mark.parametrize("value, qmin, qmax, excursion", [
    (0, 0.01, 0.15, 15.0),
    (0, -0.02, 0.03, 3.0),
    (0, -0.03, 0.02, 3.0),
    (0, -0.0203, 0.0127, 2.03),
    (1, 0.88, 1.01, 12.0),
    (1, 0.97, 1.02, 3.0),
    (1, 0.98, 1.03, 3.0),
    (1, 0.9873, 1.0203, 2.03),
    (0, 0.0, 0.0, 0.0),
    (1, 1.0, 1.0, 0.0),
])
def test_glitch_excursion_from_the_stored_rail(sharp, value, qmin, qmax, excursion):
    run = FakeRun({"qmin": qmin * VDD, "qmax": qmax * VDD})
    assert bench.glitch_run(run, CELL, value, sharp, 2e9, 0.5 * NS) == pytest.approx(excursion)
    assert run.waves[0]["vd"] == bench.dc_wave(value * VDD)
    load = {"A": "q", "Y": "qb", "VDD": "vdd", "VSS": "vss"}
    assert f"Xload {' '.join(load[pin] for pin in PINS[bench.LOAD_INVERTER])} {bench.LOAD_INVERTER}" \
        in run.circuits[0].lines


# The kit's order and another one
@pytest.mark.parametrize("order", [["Y", "A", "VDD", "VSS"], ["A", "Y", "VDD", "VSS"]])
def test_clock_and_feedback_inverters_are_joined_by_pin_name(order):
    run = FakeRun(toggle_samples([0, 1] * 8), pins=dict(PINS, sg13g2_inv_4=order))
    bench.toggle_passes(run, CELL, 4e9)
    clock = {"A": "clkb", "Y": "clk", "VDD": "vdd", "VSS": "vss"}
    feedback = {"A": "q", "Y": "d", "VDD": "vdd", "VSS": "vss"}
    lines = run.circuits[0].lines
    assert f"Xfeedback {' '.join(feedback[pin] for pin in order)} sg13g2_inv_4" in lines
    assert f"Xclock {' '.join(clock[pin] for pin in order)} sg13g2_inv_4" in lines


# Picks over the cases

@pytest.mark.parametrize("low, high", [((3 * NS, 5 * NS), (None, 4 * NS)), ((5 * NS, 3 * NS), (4 * NS, None))])
def test_retention_is_the_least_case(monkeypatch, build, low, high):
    # hold of each stored value by level; the second cell holds longer
    def case(run, cell, level, value, change, limit):
        hold = (low if level == "low" else high)[value]
        if cell == "kn_other_dff_1" and hold is not None:
            hold *= 2
        return hold if change == 15 * NS else None

    monkeypatch.setattr(bench, "retention_case", case)
    found = bench.retention(setup(build), [CELL, "kn_other_dff_1"])
    assert found == {f"{CELL}_low_ns": pytest.approx(3), f"{CELL}_high_ns": pytest.approx(4),
                     "kn_other_dff_1_low_ns": pytest.approx(6), "kn_other_dff_1_high_ns": pytest.approx(8)}


@pytest.mark.parametrize("times, least", [
    ((3e-9, 5e-9), 3e-9),
    ((5e-9, 3e-9), 3e-9),
    ((None, 4e-9), 4e-9),
    ((4e-9, None), 4e-9),
    ((None, None), None),
    ((bench.BELOW, None), bench.BELOW),
    ((None, bench.BELOW), bench.BELOW),
    ((bench.BELOW, 3e-9, None), bench.BELOW),
    ((None, 3e-9, bench.BELOW), bench.BELOW),
])
def test_least_hold_time(times, least):
    assert bench.least_hold_time(times) == least


@pytest.mark.parametrize("times", [(), (float("nan"), 3e-9), (3e-9, float("nan")), (3e-9, "3e-9"), (0.0, 3e-9),
                                   (3e-9, -1e-9)])
def test_least_hold_time_bad_cases(times):
    with pytest.raises(bench.BenchError):
        bench.least_hold_time(times)


LIMITS = f"""[[spec]]
name = "{CELL}_toggle"
min = 2.0

[[spec]]
name = "{CELL}_clock_slope"
min = 0.5
"""


MAX_TRANSITION = 0.8 * NS
GLITCH_RUNS = [(0, True, None), (1, True, None)] + [(value, False, slew) for value in (0, 1)
                                                    for slew in (0.5 * NS, MAX_TRANSITION)]


@pytest.mark.parametrize("worst", range(len(GLITCH_RUNS)))
def test_glitch_cell_is_the_greatest_case(monkeypatch, build, worst):
    limits = build / "limits.toml"
    limits.write_text(LIMITS)
    excursions = {key: 1.0 + index / 10 for index, key in enumerate(GLITCH_RUNS)}
    excursions[GLITCH_RUNS[worst]] = 3.0
    seen = []

    def run(run, cell, value, sharp, rate, slew):
        seen.append((value, sharp, rate, slew))
        return excursions[(value, sharp, None if sharp else slew)]

    monkeypatch.setattr(bench, "glitch_run", run)
    monkeypatch.setattr(bench, "clock_max_transition", lambda cell, corner, root: MAX_TRANSITION)
    assert bench.glitch_cell(FakeRun(), CELL, limits) == 3.0
    assert sorted(seen, key=str) == sorted(((value, sharp, 2e9, slew) for value, sharp, slew in GLITCH_RUNS), key=str)


def test_glitch_needs_the_corner(build):
    limits = build / "limits.toml"
    limits.write_text(LIMITS)
    with pytest.raises(bench.BenchError, match="needs the corner"):
        bench.glitch_cell(FakeRun(), CELL, limits)


@pytest.mark.parametrize("corner", ["nokit_corner"])
def test_glitch_unknown_corner(corner):
    with pytest.raises(bench.BenchError, match="unknown corner"):
        bench.clock_max_transition("kn_tspc_dff_1", corner)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("cell", ["kn_tspc_dff_1", "kn_tspc_dff_2", "kn_nstspc_dff_1", "kn_nstspc_dff_2"])
def test_glitch_max_transition_is_that_of_the_liberty(cell, corner):
    # The Liberty gives max_transition to 0.1 ps.
    assert bench.clock_max_transition(cell, corner) == pytest.approx(bench.liberty_clock_limit(cell, corner),
                                                                     abs=0.05 * bench.PS)


# max_transition on CLK, which the slope bench divides its figure by

def test_slope_ratio_takes_the_liberty_of_the_corner(monkeypatch, build, capsys):
    monkeypatch.setattr(bench, "slope_passes", lambda run, cell, value: value <= 0.5 * NS)
    argv = arguments(build, "slope")
    write_liberty(build / "root", "fast", EXAMPLE_LIBERTY.replace("max_transition : 0.1;", "max_transition : 0.2;"))
    argv[argv.index("--corner") + 1] = "fast"
    code, out, err = run_main(capsys, argv)
    assert code == 0, err
    found = figures(out)
    assert 0.5 / 1.02 < found[f"{CELL}_clk_slew_ns"] <= 0.5
    assert found[f"{CELL}_clk_slew_ratio"] == pytest.approx(found[f"{CELL}_clk_slew_ns"] / 0.2, rel=1e-5)


# Change to the example Liberty, or None to leave it out, and the reason the slope bench gives
SLOPE_LIBERTY_FAULTS = {
    "missing": (None, "cannot read Liberty file"),
    "other_cell": (EXAMPLE_LIBERTY.replace(CELL, "kn_other_dff_1"), f"no cell {CELL}"),
    "no_limit": (EXAMPLE_LIBERTY.replace("max_transition : 0.1;", ""), "has no attribute max_transition"),
    "zero": (EXAMPLE_LIBERTY.replace("max_transition : 0.1;", "max_transition : 0;"), "not a positive number"),
    "negative": (EXAMPLE_LIBERTY.replace("max_transition : 0.1;", "max_transition : -0.1;"),
                 "not a positive number"),
    "text": (EXAMPLE_LIBERTY.replace("max_transition : 0.1;", 'max_transition : "fast";'),
             "not a positive number"),
    "two_points": (EXAMPLE_LIBERTY.replace("max_transition : 0.1;", "max_transition : 0.1.1;"),
                   "not a positive number"),
    "no_colon": (EXAMPLE_LIBERTY.replace("max_transition : 0.1;", "max_transition 0.1;"), "cannot read it"),
    "picoseconds": (EXAMPLE_LIBERTY.replace('time_unit : "1ns";', 'time_unit : "1ps";'), "not 1ns"),
}


@pytest.mark.parametrize("fault", sorted(SLOPE_LIBERTY_FAULTS))
def test_slope_stops_on_a_bad_clock_limit(monkeypatch, build, capsys, fault):
    text, reason = SLOPE_LIBERTY_FAULTS[fault]
    ran = []
    monkeypatch.setattr(bench, "slope_passes", lambda run, cell, value: ran.append(value) or True)
    argv = arguments(build, "slope")
    liberty = build / "root" / "liberty" / f"{CELL}__typ.lib"
    if text is None:
        liberty.unlink()
    else:
        liberty.write_text(text)
    code, out, err = run_main(capsys, argv)
    assert code == 1
    assert out == ""
    assert reason in err
    assert not ran


def test_slope_needs_the_corner(monkeypatch, build, capsys):
    monkeypatch.setattr(bench, "slope_passes", lambda run, cell, value: True)
    argv = arguments(build, "slope")
    at = argv.index("--corner")
    del argv[at:at + 2]
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code, out, err = run_main(capsys, argv)
    assert code == 1
    assert out == ""
    assert "needs the corner" in err


@pytest.mark.parametrize("limits", [
    LIMITS.replace(f"{CELL}_toggle", "kn_other_dff_1_toggle"),
    LIMITS + f'\n[[spec]]\nname = "{CELL}_toggle"\nmin = 3.0\n',
    LIMITS.replace("min = 2.0", "min = 0"),
    LIMITS.replace("min = 0.5", 'min = "0.5"'),
    LIMITS.replace("[[spec]]", "[[spec]"),
])
def test_glitch_cell_without_its_rows(monkeypatch, build, limits):
    path = build / "limits.toml"
    path.write_text(limits)
    monkeypatch.setattr(bench, "glitch_run", lambda run, cell, value, sharp, rate, slew: 1.0)
    with pytest.raises(bench.BenchError):
        bench.glitch_cell(FakeRun(), CELL, path)


@pytest.mark.parametrize("excursions, worst", [
    ((2.5, 7.0), 7.0),
    ((7.0, 2.5), 7.0),
    ((-0.1, -0.3), -0.1),
    ((-0.3, -0.1), -0.1),
])
def test_worst_glitch(excursions, worst):
    assert bench.worst_glitch(excursions) == worst


@pytest.mark.parametrize("excursions", [(), (float("nan"), 2.5), (2.5, float("nan")), (2.5, None),
                                        (2.5, float("inf"))])
def test_worst_glitch_bad_cases(excursions):
    with pytest.raises(bench.BenchError):
        bench.worst_glitch(excursions)


# Stored value, least and greatest Q in volts
@pytest.mark.parametrize("value, qmin, qmax", [
    (0, float("nan"), 0.01),
    (0, 0.0, float("nan")),
    (1, float("inf"), 1.2),
    (1, 1.19, None),
    (1, "1.19", 1.2),
    (0, 0.011, 0.01),
    (1, 1.2, 1.19),
    (2, 0.0, 0.01),
    (None, 0.0, 0.01),
])
def test_rail_distance_refuses_a_garbled_value(value, qmin, qmax):
    with pytest.raises(bench.BenchError):
        bench.rail_distance(value, qmin, qmax, VDD)


@pytest.mark.parametrize("values", [{"qmin": float("nan"), "qmax": 0.01}, {"qmin": 0.02, "qmax": 0.01}])
def test_glitch_run_refuses_a_garbled_value(values):
    with pytest.raises(bench.BenchError):
        bench.glitch_run(FakeRun(values), CELL, 0, True, 2e9, None)


# Failed or garbled simulations

# ngspice in pipe mode: it answers each echo, and each measure with Q of the stored
# value named in the last title. After a change at the hold start the end check wants
# the other value. Each fault adds cases that come first.
FAKE_NGSPICE = """#!/bin/sh
q=0
end=0
while read -r line; do
  case "$line" in
{fault}
    "echo retention"*|"echo glitch"*)
      case "$line" in *"Q = 1"*) q=1.2; other=0 ;; *) q=0; other=1.2 ;; esac
      case "$line" in *dhold*) end=$other ;; *) end=$q ;; esac
      echo "${{line#echo }}" ;;
    echo*) echo "${{line#echo }}" ;;
    "meas tran qmin"*) echo "qmin = $q" ;;
    "meas tran qmax"*) echo "qmax = $q" ;;
    "meas tran qend"*) echo "qend = $end" ;;
    quit) exit 0 ;;
  esac
done
"""

# Cases added, and the reason the bench gives
FAULTS = {
    "ends_at_start": ("    *) exit 1 ;;", "ngspice ended with exit 1"),
    "ends_in_a_run": ("    tran*) exit 1 ;;", "ngspice ended with exit 1"),
    "exit_1_at_quit": ("    quit) exit 1 ;;", "ngspice exit 1"),
    "garbled": ('    "meas tran qmin"*) echo "qmin = 1.2.3" ;;', "qmin is not a number"),
    "error_line": ('    tran*) echo "Error: unknown subckt" ;;', "ngspice reports: Error: unknown subckt"),
    "missing": ("    \"meas tran qend\"*) ;;", "missing from the log: qend"),
}


def fake_ngspice(monkeypatch, build, script):
    folder = build / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(script)
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_retention_reads_the_ngspice_log(monkeypatch, build, capsys):
    fake_ngspice(monkeypatch, build, FAKE_NGSPICE.format(fault=""))
    code, out, err = run_main(capsys, arguments(build, "retention"))
    assert code == 0, err
    assert out == f"{CELL}_low_ns = 1000\n{CELL}_high_ns = 1000\n"


def test_retention_runs_the_cases_of_a_cell_in_one_process_a_worker(monkeypatch, build, capsys):
    fake_ngspice(monkeypatch, build, FAKE_NGSPICE.format(fault=""))
    monkeypatch.setattr(bench.spice, "workers", lambda: 2)
    code, out, err = run_main(capsys, arguments(build, "retention"))
    assert code == 0, err
    workers = sorted((build / "run" / "retention").glob("worker*"))
    assert [worker.name for worker in workers] == ["worker0", "worker1"]
    for worker in workers:
        assert [path.name for path in worker.glob("*.cir")] in ([], [f"01_{CELL}.cir"])


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_failed_simulation_stops_the_bench(monkeypatch, build, capsys, fault):
    case, reason = FAULTS[fault]
    fake_ngspice(monkeypatch, build, FAKE_NGSPICE.format(fault=case))
    code, out, err = run_main(capsys, arguments(build, "retention"))
    assert code == 1
    assert out == ""
    assert reason in err


GLITCH_NETLIST = NETLIST + ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"


def glitch_rows(monkeypatch):
    """The rows that the glitch bench reads for CELL, which has none in the locked limits."""
    monkeypatch.setattr(bench, "row_limit", lambda cell, row, limits=None: {"toggle": 2.0, "clock_slope": 0.5}[row])
    monkeypatch.setattr(bench, "clock_max_transition", lambda cell, corner, root: MAX_TRANSITION)


def test_glitch_of_a_q_that_never_moves_is_zero(monkeypatch, build, capsys):
    # The stand-in holds Q at the stored rail in every run.
    fake_ngspice(monkeypatch, build, FAKE_NGSPICE.format(fault=""))
    glitch_rows(monkeypatch)
    code, out, err = run_main(capsys, arguments(build, "glitch", GLITCH_NETLIST) + ["--corner", "typ"])
    assert code == 0, err
    assert out == f"{CELL}_excursion_pct = 0\n"


# Faults added to the stand-in, and the reason the bench gives
GLITCH_FAULTS = {
    "garbled": ('    "meas tran qmax"*) echo "qmax = 0.0.1" ;;', "qmax is not a number"),
    "missing": ('    "meas tran qmax"*) ;;', "missing from the log: qmax"),
    "ends_in_a_run": ("    tran*) exit 1 ;;", "ngspice ended with exit 1"),
}


@pytest.mark.parametrize("fault", sorted(GLITCH_FAULTS))
def test_failed_glitch_simulation_stops_the_bench(monkeypatch, build, capsys, fault):
    case, reason = GLITCH_FAULTS[fault]
    fake_ngspice(monkeypatch, build, FAKE_NGSPICE.format(fault=case))
    glitch_rows(monkeypatch)
    code, out, err = run_main(capsys, arguments(build, "glitch", GLITCH_NETLIST) + ["--corner", "typ"])
    assert code == 1
    assert out == ""
    assert reason in err


# Sessions and workers

# Q follows D through 1 kohm and 1 fF, so that a run shows the wave that D was given.
STAND_IN = f"""* stand-in without models
.subckt {CELL} D CLK Q VDD VSS
R1 D Q 1k
C1 Q VSS 1f
R2 CLK VSS 1meg
.ends
"""
PS = bench.PS
LATE_Q = ["meas tran qlate FIND v(q) AT=3e-9"]


def stand_in(build):
    (build / "cells.spice").write_text(STAND_IN)
    (build / "header.spice").write_text(".param vdd=1.2\n")
    return bench.setup_from(build / "cells.spice", build / "header.spice", build / "run")


def late_q(run, circuit, d_points, maxstep=None):
    waves = {"vclk": bench.pwl_wave([(0.0, 0.0), (1 * NS, 0.0)]), "vd": bench.pwl_wave(d_points)}
    return run(circuit, "D stand-in", waves, 4 * NS, 1 * PS, maxstep, LATE_Q)["qlate"]


def d_steps_to(level):
    return bench.data_steps(1 - level, [(1 * NS, level)], VDD)


def test_simulator_gives_each_run_its_waves_in_one_process(build):
    setup = stand_in(build)
    with bench.Simulator(setup, build / "worker") as run:
        found = [late_q(run, bench.clocked(setup, CELL), d_steps_to(level)) for level in (1, 0, 1)]
        assert run.sessions == 1
    assert found == [pytest.approx(level * VDD, abs=1e-3) for level in (1, 0, 1)]
    assert [path.name for path in (build / "worker").glob("*.cir")] == [f"01_{CELL}.cir"]


def test_simulator_starts_a_process_for_another_circuit(build):
    setup = stand_in(build)
    first = bench.clocked(setup, CELL)
    second = bench.Circuit("loaded", first.lines + ("Cload q 0 1f",))
    with bench.Simulator(setup, build / "worker") as run:
        for circuit in (first, first, second, first):
            assert late_q(run, circuit, d_steps_to(1)) == pytest.approx(VDD, abs=1e-3)
        assert run.sessions == 3
    assert sorted(path.name for path in (build / "worker").glob("*.cir")) == \
        [f"01_{CELL}.cir", "02_loaded.cir", f"03_{CELL}.cir"]


def test_simulator_replaces_its_process_after_a_failed_run(build):
    setup = stand_in(build)
    circuit = bench.clocked(setup, CELL)
    waves = {"vclk": bench.pwl_wave([(0.0, 0.0), (1 * NS, 0.0)]), "vd": bench.pwl_wave(d_steps_to(1))}
    with bench.Simulator(setup, build / "worker") as run:
        with pytest.raises(bench.BenchError, match="out of interval"):
            run(circuit, "measure after the end", waves, 4 * NS, 1 * PS, None, ["meas tran qlate FIND v(q) AT=5e-9"])
        assert late_q(run, circuit, d_steps_to(1)) == pytest.approx(VDD, abs=1e-3)
        assert run.sessions == 2


def test_simulator_takes_the_longest_wave_that_alter_keeps(build):
    # ngspice keeps the old wave without a word when alter gets too long a list.
    setup = stand_in(build)
    circuit = bench.clocked(setup, CELL)
    points = [(k * 10 * PS, 0.0) for k in range(bench.ALTER_VALUES // 2 - 1)] + [(2.5 * NS, VDD)]
    with bench.Simulator(setup, build / "worker") as run:
        assert late_q(run, circuit, d_steps_to(0)) == pytest.approx(0, abs=1e-3)
        assert late_q(run, circuit, points) == pytest.approx(VDD, abs=1e-3)


def ngspice_processes(folder):
    """Process ids of the ngspice processes that run in the folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")[0]
            cwd = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if Path(command.decode()).name == "ngspice" and cwd == Path(folder).resolve():
            found.append(int(entry.name))
    return found


def test_simulator_leaves_no_process_when_its_circuit_does_not_load(build):
    setup = stand_in(build)
    broken = bench.Circuit("broken", ("Xnone d clk q vdd vss nosuchcell",))
    run = bench.Simulator(setup, build / "worker")
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        run(broken, "circuit that does not load", {}, 4 * NS, 1 * PS, None, LATE_Q)
    assert ngspice_processes(build / "worker") == []


def test_simulator_leaves_no_process_after_a_failed_run(build):
    setup = stand_in(build)
    circuit = bench.clocked(setup, CELL)
    waves = {"vclk": bench.pwl_wave([(0.0, 0.0), (1 * NS, 0.0)]), "vd": bench.pwl_wave(d_steps_to(1))}
    run = bench.Simulator(setup, build / "worker")
    assert late_q(run, circuit, d_steps_to(1)) == pytest.approx(VDD, abs=1e-3)
    assert len(ngspice_processes(build / "worker")) == 1
    with pytest.raises(bench.BenchError, match="out of interval"):
        run(circuit, "measure after the end", waves, 4 * NS, 1 * PS, None, ["meas tran qlate FIND v(q) AT=5e-9"])
    assert ngspice_processes(build / "worker") == []


# Fine step, maximum step of the run and the step that ngspice is given
@pytest.mark.parametrize("fine, maxstep, given", [
    (None, None, 4 * NS),
    (None, 5 * PS, 5 * PS),
    (2 * PS, 5 * PS, 2 * PS),
    (5 * PS, 2 * PS, 2 * PS),
    (2 * PS, None, 2 * PS),
])
def test_simulator_time_step(build, fine, maxstep, given):
    setup = stand_in(build)
    with bench.Simulator(setup, build / "worker", fine_step=fine) as run:
        late_q(run, bench.clocked(setup, CELL), d_steps_to(1), maxstep)
    log = (build / "worker" / f"01_{CELL}.log").read_text()
    assert f"tran {1 * PS:.6e} {4 * NS:.12e} 0 {given:.6e}\n" in log


@pytest.mark.parametrize("count, fits", [(bench.ALTER_VALUES, True), (bench.ALTER_VALUES + 1, False), (0, False)])
def test_alter_takes_at_most_its_values(count, fits):
    wave = ("pwl", ["0"] * count)
    if fits:
        assert bench.alter_line("vd", wave) == f"alter @vd[pwl] = [ {' '.join(['0'] * count)} ]"
    else:
        with pytest.raises(bench.BenchError, match="where alter takes"):
            bench.alter_line("vd", wave)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.2", None])
def test_waves_refuse_a_value_that_is_not_a_number(value):
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.pwl_wave([(0.0, 0.0), (1e-9, value)])
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.pulse_wave(1.2, 0, 1e-9, value, 1e-10, 1e-9, 2e-9)
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.dc_wave(value)


def test_waves_are_written_as_the_decks_wrote_them():
    # ngspice can read 1.200000000000e+00 a bit away from 1.2.
    assert bench.alter_line("vclk", bench.pwl_wave([(0.0, 0.0), (2e-9, 1.2)])) == \
        "alter @vclk[pwl] = [ 0.000000000000e+00 0 2.000000000000e-09 1.2 ]"
    assert bench.alter_line("vclkb", bench.inverted_clock_wave(1.2, 5e-10, 5e-11)) == \
        ("alter @vclkb[pulse] = [ 1.2 0 2.500000000000e-10 5.000000000000e-11 5.000000000000e-11 "
         "2.000000000000e-10 5.000000000000e-10 ]")
    assert bench.alter_line("vd", bench.dc_wave(1.32)) == "alter @vd[dc] = 1.32"


def test_parallel_runs_at_most_the_workers(monkeypatch, build):
    monkeypatch.setattr(bench.spice, "workers", lambda: 2)
    simulators = set()

    def work(run, job):
        simulators.add(run)
        return 2 * job

    assert bench.parallel(setup(build), work, range(7)) == [0, 2, 4, 6, 8, 10, 12]
    assert 1 <= len(simulators) <= 2
    assert sorted(path.name for path in build.glob("worker*")) == ["worker0", "worker1"]


@pytest.mark.parametrize("failing", [0, 6])
def test_parallel_reports_the_failure_and_not_the_stops(monkeypatch, build, failing):
    monkeypatch.setattr(bench.spice, "workers", lambda: 3)

    def work(run, job):
        if job == failing:
            raise bench.BenchError(f"job {job} failed")
        if run.stopped.is_set():
            raise bench.Stopped("stopped")
        return job

    with pytest.raises(bench.BenchError, match=f"job {failing} failed"):
        bench.parallel(setup(build), work, range(7))


# Time steps of the runs

@pytest.mark.parametrize("hold, step", [(1 * NS, 1 * NS), (1000 * NS, 1 * NS), (1001 * NS, 1.001 * NS),
                                        (100e-6, 100 * NS)])
def test_retention_step(hold, step):
    run = FakeRun(retention_values(1.0, 1.0, 1.0))
    bench.retention_passes(run, CELL, "low", 1, hold, 15 * NS)
    assert run.steps[0][1:] == (5 * PS, pytest.approx(step))


def test_toggle_and_slope_leave_the_step_to_ngspice_and_glitch_caps_it():
    run = FakeRun(lambda measures: {line.split()[2]: 0.0 for line in measures})
    bench.toggle_passes(run, CELL, 4e9)
    bench.slope_passes(run, CELL, 0.5 * NS)
    bench.glitch_run(run, CELL, 0, True, 2e9, None)
    bench.glitch_run(run, CELL, 0, False, 2e9, 0.5 * NS)
    assert [maxstep for _, _, maxstep in run.steps] == [None, None, 10 * PS, 10 * PS]


# Missing or garbled inputs

@pytest.mark.parametrize("option", ["netlist", "header", "folder"])
def test_missing_option_and_variable(monkeypatch, build, capsys, option):
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    argv = arguments(build, "retention")
    position = argv.index(f"--{option}")
    del argv[position:position + 2]
    code, out, err = run_main(capsys, argv)
    assert code == 2
    assert out == ""
    assert f"no --{option}" in err


def test_inputs_from_the_signoff_variables(monkeypatch, build, capsys):
    argv = arguments(build, "toggle")
    monkeypatch.setenv("SIGNOFF_NETLIST", argv[2])
    monkeypatch.setenv("SIGNOFF_HEADER", argv[4])
    monkeypatch.setenv("SIGNOFF_DIR", argv[6])
    monkeypatch.setattr(bench, "toggle_passes", lambda run, cell, frequency: True)
    code, out, err = run_main(capsys, ["toggle", "--root", argv[8]])
    assert code == 0, err
    assert out == f"{CELL}_fmax_ghz = 20\n"
    assert (build / "run" / "toggle" / "worker0" / ".spiceinit").is_file()


def test_unknown_bench():
    with pytest.raises(SystemExit) as error:
        bench.main(["nobench", "--netlist", "n", "--header", "h", "--folder", "f"])
    assert error.value.code == 2


FLIP_FLOP_LINE = f".subckt {CELL} D CLK Q VDD VSS\n.ends\n"


@pytest.mark.parametrize("netlist, header", [
    (None, HEADER),
    ("* no cells\n", HEADER),
    (FLIP_FLOP_LINE + FLIP_FLOP_LINE, HEADER),
    (NETLIST + ".subckt kn_odd_1 A B Z\n.ends\n", HEADER),
    (NETLIST.replace("D CLK Q VDD VSS", "D CLK Q VDD"), HEADER),
    (NETLIST.replace("D CLK Q VDD VSS", "D CLK Q Q VDD VSS"), HEADER),
    (".subckt sg13g2_inv_4 Y A VDD VSS\n.ends\n", HEADER),
    (NETLIST, None),
    (NETLIST, HEADER.replace(".param vdd=1.2\n", "")),
    (NETLIST, HEADER + ".param vdd=1.2\n"),
    (NETLIST, HEADER.replace("vdd=1.2", "vdd=abc")),
    (NETLIST, HEADER.replace("vdd=1.2", "vdd=0")),
    (NETLIST, HEADER.replace("vdd=1.2", "vdd=-1.2")),
    (NETLIST, HEADER.replace("vdd=1.2", "vdd=nan")),
    (NETLIST, HEADER.replace("vdd=1.2", "vdd=inf")),
], ids=["no_netlist", "no_subckt", "subckt_twice", "unknown_subckt", "pin_missing", "pin_extra", "no_flip_flop",
        "no_header", "no_vdd", "vdd_twice", "vdd_abc", "vdd_zero", "vdd_negative", "vdd_nan", "vdd_inf"])
def test_garbled_inputs_fail(monkeypatch, build, capsys, netlist, header):
    monkeypatch.setattr(bench, "retention_passes", lambda run, cell, level, value, hold, change: True)
    code, out, err = run_main(capsys, arguments(build, "retention", netlist, header))
    assert code == 1
    assert out == ""
    assert err.startswith("error: retention: ")


@pytest.mark.parametrize("value", [float("nan"), 0.0, -1.0, float("inf"), 1000, "1000", None])
def test_figure_lines_refuse_a_value(value):
    with pytest.raises(bench.BenchError, match="is not a positive number"):
        bench.figure_lines({f"{CELL}_low_ns": 1000.0, f"{CELL}_high_ns": value})


@pytest.mark.parametrize("value", [float("nan"), -1e-9, -1.0, float("inf"), 0, "0", None])
def test_figure_lines_where_zero_is_a_figure_refuse_a_value(value):
    with pytest.raises(bench.BenchError, match="is not a positive number or zero"):
        bench.figure_lines({f"{CELL}_excursion_pct": 2.0, f"kn_other_dff_1_excursion_pct": value}, zero=True)


def test_figure_lines_where_zero_is_a_figure():
    assert bench.figure_lines({f"{CELL}_excursion_pct": 0.0, "kn_other_dff_1_excursion_pct": 2.02784}, zero=True) \
        == [f"{CELL}_excursion_pct = 0", "kn_other_dff_1_excursion_pct = 2.02784"]


def test_figure_lines():
    assert bench.figure_lines({f"{CELL}_low_ns": 1000.0, f"{CELL}_high_ns": 12.3456789}) == \
        [f"{CELL}_low_ns = 1000", f"{CELL}_high_ns = 12.3457"]


# Cells the benches refuse

BENCH_NAMES = sorted(bench.BENCHES)
WRAPPED = "kn_wrapped_dffn_1"
# The cells inside the wrapper, as stubs
WRAPPED_PARTS = """.subckt kn_tspc_dff_1 D CLK Q VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_inv_4 Y A VDD VSS
.ends
"""


def every_search_passes(monkeypatch):
    for function in ("retention_passes", "toggle_passes", "slope_passes"):
        monkeypatch.setattr(bench, function, lambda run, cell, *values: True)
    monkeypatch.setattr(bench, "glitch_cell", lambda run, cell: 1.0)


def refused(capsys, argv, name, cell, reason):
    code, out, err = run_main(capsys, argv)
    assert code == 1
    assert out == ""
    assert err.startswith(f"error: {name}: {cell} is refused: ")
    assert reason in err


@pytest.mark.parametrize("name", BENCH_NAMES)
def test_falling_edge_wrapper_is_refused(monkeypatch, build, capsys, name):
    # kn_tspc_dff_1 with an inverted clock has the pins of a flip-flop; its char.toml gives the falling edge.
    every_search_passes(monkeypatch)
    netlist = (CASES / f"{WRAPPED}.spice").read_text() + WRAPPED_PARTS
    roles = {WRAPPED: (CASES / f"{WRAPPED}.toml").read_text(), "kn_tspc_dff_1": ROLES}
    refused(capsys, arguments(build, name, netlist, roles=roles), name, WRAPPED, "edge 'falling' is not characterised")


@pytest.mark.parametrize("name", BENCH_NAMES)
def test_cell_without_char_toml_is_refused(monkeypatch, build, capsys, name):
    every_search_passes(monkeypatch)
    netlist = (CASES / f"{WRAPPED}.spice").read_text() + WRAPPED_PARTS
    refused(capsys, arguments(build, name, netlist, roles={"kn_tspc_dff_1": ROLES}), name, WRAPPED,
            f"unknown cell {WRAPPED!r}: no cells/{WRAPPED}/char.toml")


# Pins of the subcircuit, its char.toml, and the reason given
UNSUPPORTED = {
    "clock_n_roles": ("D CLK_N Q VDD VSS", ROLES.replace('"CLK"', '"CLK_N"'),
                      "has clock, data and output pins CLK_N, D, Q"),
    "falling_roles": ("D CLK_N Q VDD VSS", ROLES.replace("rising", "falling"), "edge 'falling' is not characterised"),
    "clock_n_pins": ("D CLK_N Q VDD VSS", ROLES, "pins D CLK_N Q VDD VSS"),
    "slice_roles": ("D0 D1 CLK Y VDD VSS", ROLES.replace('"D"', '["D0", "D1"]').replace('"Q"', '"Y"'),
                    "has clock, data and output pins CLK, ['D0', 'D1'], Y"),
    "slice_pins": ("D0 D1 CLK Y VDD VSS", ROLES, "pins D0 D1 CLK Y VDD VSS"),
    "two_outputs": ("D CLK Q0 Q1 VDD VSS", ROLES.replace('"Q"', '["Q0", "Q1"]'), "has clock, data and output pins CLK, D, ['Q0', 'Q1']"),
    "extra_pin": ("D CLK Q QN VDD VSS", ROLES, "pins D CLK Q QN VDD VSS"),
    "no_edge": ("D CLK Q VDD VSS", ROLES.replace('edge = "rising"\n', ""), "edge is missing"),
    "garbled": ("D CLK Q VDD VSS", ROLES.replace('"rising"', '"rising'), "char.toml: Illegal character"),
}


@pytest.mark.parametrize("name", BENCH_NAMES)
@pytest.mark.parametrize("case", sorted(UNSUPPORTED))
def test_unsupported_cell_is_refused_by_name(monkeypatch, build, capsys, name, case):
    # A supported flip-flop comes first, so the refusal names the other cell.
    pins, roles, reason = UNSUPPORTED[case]
    every_search_passes(monkeypatch)
    netlist = NETLIST + f".subckt kn_odd_1 {pins}\n.ends\n"
    refused(capsys, arguments(build, name, netlist, roles={CELL: ROLES, "kn_odd_1": roles}), name, "kn_odd_1",
            reason)


@pytest.mark.parametrize("name", BENCH_NAMES)
def test_kit_cells_are_partners_and_not_refused(monkeypatch, build, capsys, name):
    every_search_passes(monkeypatch)
    netlist = NETLIST + ".subckt sg13g2_dfrbpq_1 Q D RESET_B CLK VDD VSS\n.ends\n" + \
        ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
    code, out, err = run_main(capsys, arguments(build, name, netlist))
    assert code == 0, err
    assert out.startswith(f"{CELL}_") and "sg13g2" not in out


@pytest.mark.parametrize("inverter", [bench.CLOCK_INVERTER, bench.LOAD_INVERTER])
def test_kit_inverter_with_other_pins_is_refused(monkeypatch, build, capsys, inverter):
    every_search_passes(monkeypatch)
    netlist = NETLIST.replace("sg13g2_inv_4", "sg13g2_inv_x") + f".subckt {inverter} Y A B VDD VSS\n.ends\n"
    code, out, err = run_main(capsys, arguments(build, "toggle", netlist))
    assert code == 1
    assert out == ""
    assert f"kit inverter {inverter} has pins Y A B VDD VSS" in err


def test_the_cells_of_this_checkout_are_supported():
    cells = ["kn_tspc_dff_1", "kn_tspc_dff_2", "kn_nstspc_dff_1", "kn_nstspc_dff_2"]
    pins = {cell: FLIP_FLOP for cell in cells}
    assert bench.flip_flops(dict(pins, **{name: PINS[name] for name in ("sg13g2_inv_1", "sg13g2_inv_4")})) == \
        sorted(cells)


# Clock-slope schedule

def ramps(clock, start_level):
    """Start times of the clock ramps that leave start_level."""
    return [time for (time, level), (_, following) in zip(clock, clock[1:])
            if level == start_level and following != level]


@pytest.mark.parametrize("slew", [bench.SLOPE_LEAST, 0.5 * NS, bench.SLOPE_GREATEST])
def test_slope_schedule_changes_d_within_the_falling_ramp(slew):
    clock, changes, windows, stop = bench.slope_schedule(slew)
    ramp = slew / bench.SLEW_PER_RAMP
    times = [time for time, _ in changes]
    assert all(earlier < later for earlier, later in zip(times, times[1:]))
    assert all(earlier < later for (earlier, _), (later, _) in zip(clock, clock[1:]))
    assert times[-1] < stop
    bench.data_wave(1 - bench.SLOPE_PATTERN[0], changes, VDD)

    rises, falls = ramps(clock, 0), ramps(clock, 1)
    assert len(rises) == len(falls) == len(bench.SLOPE_PATTERN)
    assert [k for k, _, _, _ in windows] == list(range(1, len(bench.SLOPE_PATTERN)))

    # Where D changes after each active edge, and the stored values each place meets
    places = {}
    for k, stored in enumerate(bench.SLOPE_PATTERN):
        before = [value for time, value in changes if time < rises[k]]
        assert before[-1] == stored
        if k == 0:
            continue
        after = [time for time, value in changes if rises[k] + ramp < time <= falls[k] + ramp]
        assert len(after) == 1
        assert [value for time, value in changes if time == after[0]] == [1 - stored]
        if after[0] > falls[k]:
            place = ("ramp", round((after[0] - falls[k]) / ramp, 6))
        else:
            place = ("high", round((after[0] - rises[k] - ramp) / bench.SLOPE_FLAT, 6))
        places.setdefault(place, set()).add(stored)

    assert {fraction for where, fraction in places if where == "ramp"} == set(bench.SLOPE_RAMP_FRACTIONS)
    assert {fraction for where, fraction in places if where == "high"} == set(bench.SLOPE_HIGH_FRACTIONS)
    assert all(stored == {0, 1} for stored in places.values())
