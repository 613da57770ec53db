"""The characteriser's time step by error control against a 1 ps maximum step everywhere.

One table of each kind of kn_tspc_dff_1 at typ, as `make lib` wrote them into
build/char, is run again with every transient at a 1 ps maximum step. A delay or a
transition must agree within 0.5 ps or 1%. A constraint must lie within as much of
the fine failure point: the fine runs must fail that far below it and pass that far
above it.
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
               "constraint_slews": char.axis(limit, char.CONSTRAINT_FRACTIONS),
               "loads": [load * PF for load in cell["loads_pf"]], "fine_step": FINE_STEP}
    for axis in ("clock_slews", "constraint_slews", "loads"):
        assert context[axis] == pytest.approx(recorded[axis], rel=1e-9, abs=0), f"{axis} differ from the recorded run"
    return context


def fine_outcomes(context, name, values):
    """Pass or fail of each point at its value less and plus the tolerance, at the fine step."""
    kind, captured = char.CONSTRAINTS[name]
    vdd = context["corner"].vdd
    rising = captured == 1
    load = context["loads"][0]
    points, _ = char.table_points(kind, context["constraint_slews"])
    slews = sorted({clock_slew for _, clock_slew in points})
    references = {}
    outcomes = []
    with char.Table(context, name) as table:
        for first in range(0, len(slews), 2):
            chosen = (slews[first:first + 2] * 2)[:2]
            made = [char.constraint_copy(context, kind, captured, min(context["constraint_slews"]), slew, None)
                    for slew in chosen]
            waves = table.run([(clock, data, load) for clock, data, _, _ in made],
                              max(copy[3] for copy in made) + char.CHECK_MARGIN, char.QUIET_STEP)
            for copy, (slew, (_, _, edge_time, _)) in enumerate(zip(chosen, made)):
                references[slew] = char.output_edge(waves, copy, vdd, edge_time, rising)["delay"]
        for (data_slew, clock_slew), value in zip(points, values):
            offsets = [value - tolerance(value), value + tolerance(value)]
            made = [char.constraint_copy(context, kind, captured, data_slew, clock_slew, offset) for offset in offsets]
            waves = table.run([(clock, data, load) for clock, data, _, _ in made],
                              max(copy[3] for copy in made) + char.CHECK_MARGIN, char.QUIET_STEP)
            outcomes.append([char.judge(waves, copy, vdd, edge_time, rising, check_time,
                                        references[clock_slew])["passes"]
                             for copy, (_, _, edge_time, check_time) in enumerate(made)])
    return outcomes


@pytest.fixture(scope="module")
def fine_runs(request, recorded):
    folder = fresh_folder(request, "tests-time-step")
    context = fine_context(folder, recorded)
    tables = ["setup_rise", "hold_fall", "pulse_high_q1"]
    jobs = {"delay": lambda: char.delay_tables(context)}
    for name in tables:
        values = [value for row in recorded["constraints"][name] for value in row]
        jobs[name] = lambda name=name, values=values: fine_outcomes(context, name, values)
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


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
