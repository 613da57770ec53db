"""Setup and hold between the constraint tables' slew points against the committed Liberty.

OpenSTA reads a constraint between index points by bilinear interpolation, so the
figure it reads there must re-simulate within 5% or 2 ps as well. For each setup and
hold table of kn_tspc_dff_1 at slow, the middle of the widest gap of the D-slew axis
(with the least CLK slew) and of the CLK-slew axis (with the least D slew) is searched
as knitshift.char searches, with the same criterion and histories of D, and compared
with the Liberty. Setup for a rising D is also searched at slow between the D-slew
points of two cells, where it bends most, with the table's least CLK slew.
"""

from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ALLOWED_ABSOLUTE, allowed, constraint_lookup, fresh_folder, search_context
from knitshift import char, spice
from knitshift.liberty_files import LibertyError, interpolate
from knitshift.views import BUILD

NS, PS = char.NS, char.PS
CELL, CORNER = "kn_tspc_dff_1", "slow"

# table of knitshift.char: Liberty timing type and table
TABLES = {
    "setup_rise": ("setup_rising", "rise_constraint"),
    "setup_fall": ("setup_rising", "fall_constraint"),
    "hold_rise": ("hold_rising", "rise_constraint"),
    "hold_fall": ("hold_rising", "fall_constraint"),
}
AXES = ("D", "CLK")

# cell and D slew in ns of the setup searches between D-slew points
SETUP_BETWEEN = [("kn_nstspc_dff_2", 1.818), ("kn_tspc_dff_1", 0.583)]


def widest_gap_middle(index):
    """Middle of the widest gap between neighbouring index points; the first of equal gaps."""
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise ValueError(f"index {index} does not rise strictly over two points or more")
    gaps = [(later - earlier, (earlier + later) / 2) for earlier, later in zip(index, index[1:])]
    return max(gaps, key=lambda gap: gap[0])[1]


def liberty_table(name, cell=CELL, root=BUILD.parent):
    """The committed Liberty table of a knitshift.char constraint table of a cell at CORNER."""
    lookup = constraint_lookup(cell, CORNER, *TABLES[name], root=root)
    if lookup.variables != ["constrained_pin_transition", "related_pin_transition"]:
        raise LibertyError(f"{lookup.where}: variables {lookup.variables}, not D slew by CLK slew")
    return lookup


def between_points(lookup):
    """(axis, D slew, CLK slew) at the middle of the widest gap of each axis, in ns."""
    return [("D", widest_gap_middle(lookup.index_1), lookup.index_2[0]),
            ("CLK", lookup.index_1[0], widest_gap_middle(lookup.index_2))]


@pytest.fixture(scope="module")
def searched(request):
    """Liberty and re-simulated figure of each table and axis, in seconds.

    A hold point is searched after both histories of D, as knitshift.char searches
    it, and the greater hold is the figure.
    """
    folder = fresh_folder(request, "tests-constraint-interpolation")

    def search(name, early):
        context = search_context(CELL, CORNER, folder / f"{name}_{'early' if early else 'late'}")
        lookup = liberty_table(name)
        chosen = between_points(lookup)
        points = [(data_slew * NS, clock_slew * NS) for _, data_slew, clock_slew in chosen]
        liberty = [interpolate(lookup, data_slew, clock_slew) * NS for _, data_slew, clock_slew in chosen]
        values = char.constraint_points(context, name, points, [()] * len(points), seeds=liberty, early=early)
        return chosen, points, liberty, values

    jobs = [(name, early) for name in TABLES for early in ((True, False) if name.startswith("hold") else (False,))]
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {job: pool.submit(search, *job) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}
    figures = {}
    for name in TABLES:
        found = [results[job] for job in jobs if job[0] == name]
        chosen, points, liberty, _ = found[0]
        values = [max(value) for value in zip(*(result[3] for result in found))]
        figures[name] = {axis: (point, figure, value)
                         for (axis, _, _), point, figure, value in zip(chosen, points, liberty, values)}
    return figures


@pytest.fixture(scope="module")
def setup_between(request):
    """Liberty and re-simulated setup for a rising D of each SETUP_BETWEEN case, in seconds.

    The reference captures take the table's least D slew, as knitshift.char takes them.
    """
    folder = fresh_folder(request, "tests-setup-between")

    def search(cell, data_slew):
        lookup = liberty_table("setup_rise", cell)
        clock_slew = lookup.index_2[0]
        liberty = interpolate(lookup, data_slew, clock_slew) * NS
        context = search_context(cell, CORNER, folder / cell)
        [value] = char.constraint_points(context, "setup_rise", [(data_slew * NS, clock_slew * NS)], [()],
                                         seeds=[liberty], reference_slew=lookup.index_1[0] * NS)
        return clock_slew * NS, liberty, value

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {case: pool.submit(search, *case) for case in SETUP_BETWEEN}
        return {case: future.result() for case, future in futures.items()}


@pytest.mark.parametrize("cell, data_slew", SETUP_BETWEEN)
def test_setup_between_d_slew_points_re_simulates_within_the_tolerance(setup_between, cell, data_slew):
    clock_slew, liberty, simulated = setup_between[cell, data_slew]
    assert abs(liberty - simulated) <= allowed(simulated), (
        f"{cell} setup_rise at D slew {data_slew:.4f} ns, CLK slew {clock_slew / NS:.4f} ns: "
        f"Liberty {liberty / PS:.1f} ps, re-simulated {simulated / PS:.1f} ps")


@pytest.mark.parametrize("axis", AXES)
@pytest.mark.parametrize("name", list(TABLES))
def test_interpolated_constraint_re_simulates_within_the_tolerance(searched, name, axis):
    (data_slew, clock_slew), liberty, simulated = searched[name][axis]
    assert abs(liberty - simulated) <= allowed(simulated), (
        f"{name} at D slew {data_slew / NS:.4f} ns, CLK slew {clock_slew / NS:.4f} ns: "
        f"Liberty {liberty / PS:.1f} ps, re-simulated {simulated / PS:.1f} ps")


def test_allowed_difference_is_the_greater_of_two_picoseconds_and_five_percent():
    assert allowed(10 * PS) == ALLOWED_ABSOLUTE
    assert allowed(-40 * PS) == ALLOWED_ABSOLUTE
    assert allowed(40.2 * PS) == pytest.approx(2.01 * PS, rel=1e-9, abs=0)
    assert allowed(-300 * PS) == pytest.approx(15 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("index, middle", [
    ([0.04, 0.4, 2.5], 1.45),
    ([0.04, 2.1, 2.5], 1.07),
    ([0.0, 1.0, 2.0], 0.5),
])
def test_widest_gap_middle_in_either_order(index, middle):
    assert widest_gap_middle(index) == pytest.approx(middle, rel=1e-12, abs=0)


@pytest.mark.parametrize("index", [[], [0.4], [0.4, 0.4], [0.4, 2.5, 1.0]])
def test_widest_gap_middle_refuses_a_garbled_index(index):
    with pytest.raises(ValueError):
        widest_gap_middle(index)


def test_between_points_lie_in_the_widest_gaps_of_the_committed_table():
    lookup = liberty_table("hold_rise")
    (_, data_middle, least_clock), (_, least_data, clock_middle) = between_points(lookup)
    assert least_clock == lookup.index_2[0] and least_data == lookup.index_1[0]
    assert data_middle not in lookup.index_1 and clock_middle not in lookup.index_2
    assert lookup.index_1[0] < data_middle < lookup.index_1[-1]
    assert lookup.index_2[0] < clock_middle < lookup.index_2[-1]


def test_setup_between_cases_lie_between_the_committed_d_slew_points():
    for cell, data_slew in SETUP_BETWEEN:
        index = liberty_table("setup_rise", cell).index_1
        assert index[0] < data_slew < index[-1] and data_slew not in index


def test_liberty_table_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(LibertyError):
        liberty_table("hold_rise", root=tmp_path)
    (tmp_path / "liberty").mkdir()
    (tmp_path / "liberty" / f"{CELL}__{CORNER}.lib").write_text("library (x) { cell (")
    with pytest.raises(LibertyError):
        liberty_table("hold_rise", root=tmp_path)
