"""The characteriser's time step by error control against a 1 ps maximum step everywhere.

One table of each kind of kn_tspc_dff_1 at typ, as `make lib` wrote them into
build/char, is run again with every transient at a 1 ps maximum step. A delay or a
transition must agree within 0.5 ps or 1%. A constraint must lie within as much of
the fine failure point: the fine runs must fail that far below it and pass that far
above it. A hold point is run after the history of D that decided it.
"""

import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import fresh_folder
from knitshift import char, spice
from knitshift.views import BUILD

NS, PS, PF = char.NS, char.PS, char.PF
CELL, CORNER = "kn_tspc_dff_1", "typ"
FINE_STEP = 1 * PS
ABSOLUTE = 0.5 * PS
RELATIVE = 0.01


def tolerance(value):
    return max(ABSOLUTE, RELATIVE * abs(value))


@pytest.fixture(scope="module")
def recorded():
    path = BUILD / "char" / f"{CELL}__{CORNER}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make lib first")
    return json.loads(path.read_text())


def fine_context(folder, recorded):
    cell = char.read_cell(CELL)
    cell["name"] = CELL
    corner = spice.corner(CORNER)
    netlist = BUILD / "char" / f"{CELL}__{CORNER}" / f"{CELL}.spice"
    limit = char.clock_limit(cell, corner)
    context = {"cell": cell, "corner": corner, "netlist": netlist, "ports": char.subcircuit_ports(netlist, CELL),
               "folder": folder, "clock_slews": char.axis(limit, char.SLEW_FRACTIONS),
               "constraint_slews": {name: (char.axis(limit, data), char.axis(limit, clock))
                                    for name, (data, clock) in char.CONSTRAINT_FRACTIONS.items()},
               "pulse_slews": char.axis(limit, char.PULSE_FRACTIONS),
               "loads": [load * PF for load in cell["loads_pf"]], "fine_step": FINE_STEP}
    for axis in ("clock_slews", "pulse_slews", "loads"):
        assert context[axis] == pytest.approx(recorded[axis], rel=1e-9, abs=0), f"{axis} differ from the recorded run"
    for name, axes in context["constraint_slews"].items():
        for axis, other in zip(axes, recorded["constraint_slews"][name]):
            assert axis == pytest.approx(other, rel=1e-9, abs=0), f"{name} slews differ from the recorded run"
    return context


def deciding_histories(recorded, name):
    """For each hold point, True where D taken early in the high level decided it and False where the late change did."""
    checks = recorded["searches"].get(f"{name}_late_check")
    if checks is None:
        pytest.fail(f"the recorded run has no late check of {name}")
    return [check["tried"][0]["passes"] for check in checks]


def fine_outcomes(context, name, values, histories, columns):
    """Pass or fail of the points of some clock slews at their value less and plus the tolerance, at the fine step.

    Each point is run after the history of D that decided it. The outcomes come by the
    point's place in the table.
    """
    kind, captured = char.CONSTRAINTS[name]
    vdd = context["corner"].vdd
    rising = captured == 1
    load = context["loads"][0]
    if kind in ("setup", "hold"):
        data_slews, clock_slews = context["constraint_slews"][name]
    else:
        data_slews, clock_slews = [char.PRESET_SLEW], context["pulse_slews"]
    points, _ = char.table_points(kind, data_slews, clock_slews)
    chosen = [index for index, (_, clock_slew) in enumerate(points) if clock_slews.index(clock_slew) in columns]
    slews = [clock_slews[column] for column in columns]
    references = {}
    outcomes = {}
    with char.Table(context, f"{name}_{columns[0]}") as table:
        for early in sorted({histories[index] for index in chosen}):
            for first in range(0, len(slews), 2):
                pair = (slews[first:first + 2] * 2)[:2]
                made = [char.constraint_copy(context, kind, captured, min(data_slews), slew, None, early)
                        for slew in pair]
                waves = table.run([(clock, data, load) for clock, data, _, _ in made],
                                  max(copy[3][-1] for copy in made) + char.CHECK_MARGIN, char.QUIET_STEP)
                for copy, (slew, (_, _, edge_time, _)) in enumerate(zip(pair, made)):
                    references[slew, early] = char.output_edge(waves, copy, vdd, edge_time, rising)["delay"]
        for index in chosen:
            (data_slew, clock_slew), value, early = points[index], values[index], histories[index]
            offsets = [value - tolerance(value), value + tolerance(value)]
            made = [char.constraint_copy(context, kind, captured, data_slew, clock_slew, offset, early)
                    for offset in offsets]
            waves = table.run([(clock, data, load) for clock, data, _, _ in made],
                              max(copy[3][-1] for copy in made) + char.CHECK_MARGIN, char.QUIET_STEP)
            outcomes[index] = [char.judge(waves, copy, vdd, edge_time, rising, checks,
                                          references[clock_slew, early])["passes"]
                               for copy, (_, _, edge_time, checks) in enumerate(made)]
    return outcomes


@pytest.fixture(scope="module")
def fine_runs(request, recorded):
    """The fine delay tables, and the outcomes of each constraint table in jobs of two clock slews,
    so that the jobs share the workers evenly."""
    folder = fresh_folder(request, "tests-time-step")
    context = fine_context(folder, recorded)
    tables = ["setup_rise", "hold_fall", "pulse_high_q1"]
    jobs = {("delay", 0): lambda: char.delay_tables(context)}
    for name in tables:
        values = [value for row in recorded["constraints"][name] for value in row]
        histories = deciding_histories(recorded, name) if name.startswith("hold") else [False] * len(values)
        kind = char.CONSTRAINTS[name][0]
        count = len(context["constraint_slews"][name][1] if kind in ("setup", "hold") else context["pulse_slews"])
        step = 2 if kind in ("setup", "hold") else count
        for first in range(0, count, step):
            columns = list(range(first, min(first + step, count)))
            jobs[name, first] = (lambda name=name, values=values, histories=histories, columns=columns:
                                 fine_outcomes(context, name, values, histories, columns))
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {job: pool.submit(work) for job, work in jobs.items()}
        results = {job: future.result() for job, future in futures.items()}
    runs = {"delay": results["delay", 0]}
    for name in tables:
        merged = {}
        for (table, _), outcomes in results.items():
            if table == name:
                merged.update(outcomes)
        runs[name] = [merged[index] for index in range(len(merged))]
    return runs


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_delay_and_transition_agree_with_the_fine_step(recorded, fine_runs, table):
    for row, fine_row in zip(recorded["delay"][table], fine_runs["delay"][table]):
        for value, fine in zip(row, fine_row):
            assert abs(value - fine) <= tolerance(fine), f"{table}: {value / PS:.3f} ps, fine {fine / PS:.3f} ps"


@pytest.mark.parametrize("table", ["setup_rise", "hold_fall", "pulse_high_q1"])
def test_constraint_lies_within_the_tolerance_of_the_fine_failure_point(recorded, fine_runs, table):
    values = [value for row in recorded["constraints"][table] for value in row]
    for value, (below, above) in zip(values, fine_runs[table]):
        assert not below and above, (f"{table} at {value / PS:.3f} ps: the fine step "
                                     f"{'passes' if below else 'fails'} {tolerance(value) / PS:.2f} ps "
                                     f"{'below' if below else 'above'} it")


def test_tolerance_is_the_greater_of_half_a_picosecond_and_one_percent():
    assert tolerance(10 * PS) == ABSOLUTE
    assert tolerance(-80 * PS) == pytest.approx(0.8 * PS, rel=1e-9, abs=0)
    assert tolerance(50 * PS) == ABSOLUTE
    assert tolerance(50.1 * PS) == pytest.approx(0.501 * PS, rel=1e-9, abs=0)


def test_deciding_history_is_the_late_change_where_it_failed_at_the_early_hold():
    recorded = {"searches": {"hold_fall_late_check": [
        {"tried": [{"offset": 1e-11, "passes": True}, {"offset": 1.05e-11, "passes": True}]},
        {"tried": [{"offset": 2e-11, "passes": False}, {"offset": 2.05e-11, "passes": True}]},
        {"tried": [{"offset": 3e-11, "passes": False}, {"offset": 3.05e-11, "passes": False}]}]}}
    assert deciding_histories(recorded, "hold_fall") == [True, False, False]


def test_deciding_history_without_a_late_check_fails():
    with pytest.raises(pytest.fail.Exception):
        deciding_histories({"searches": {}}, "hold_fall")
