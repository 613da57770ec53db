"""Hold after a D that took its old value early in the previous clock-high level.

A D driven by another flip-flop takes each new value early in the clock-high level.
Here the edge before the measured one stores 0, D rises to 1 0.6 ns after that edge's
ramp, and falls near the measured edge. Every clock edge has the table's CLK slew, the
clock's levels before the measured edge are 3 ns flat, and after it the clock stays
high for the 50 ns level, falls and stays low for 5 ns. Q must be right at the end of
both levels, where the next rising edge samples it. The hold for a falling D of
kn_tspc_dff_2 at fast and of kn_tspc_dff_1 at slow is searched with knitshift.char's
criterion at the table point with the least D slew and the greatest CLK slew, and
compared with the committed Liberty. A last test stands in for signoff's arcs check of
one hold point of kn_nstspc_dff_2 at slow.
"""

import pytest

from conftest import allowed, constraint_lookup, fresh_folder, search_context
from knitshift import char
from knitshift.liberty_files import LibertyError
from knitshift.views import BUILD

NS, PS = char.NS, char.PS
FIRST_EDGE = 1 * NS
FLAT = 3 * NS
D_AFTER_RAMP = 0.6 * NS
REFERENCE_OFFSET = 5 * NS


def history_copy(vdd, data_slew, clock_slew, offset):
    """Clock and D of one copy, the 50% time of the measured edge and the check times.

    Offset None gives the reference, whose D falls long after the measured edge.
    """
    clock_ramp = clock_slew * char.RAMP_PER_SLEW
    data_ramp = data_slew * char.RAMP_PER_SLEW
    clock, data = char.Wave(vdd), char.Wave(vdd)

    clock.edge(FIRST_EDGE, clock_slew)
    data.edge(FIRST_EDGE + clock_ramp + D_AFTER_RAMP, data_slew)
    falling = FIRST_EDGE + clock_ramp + FLAT
    clock.edge(falling, clock_slew)
    measured = falling + clock_ramp + FLAT
    edge_time = clock.edge(measured, clock_slew)
    high_end = measured + clock_ramp + char.FOLLOWING_LEVEL
    clock.edge(high_end, clock_slew)
    data.edge(edge_time + (REFERENCE_OFFSET if offset is None else offset) - data_ramp / 2, data_slew)
    return clock, data, edge_time, (high_end, high_end + clock_ramp + char.FOLLOWING_LOW)


def liberty_hold(cell, corner, root=BUILD.parent):
    """The committed Liberty's hold table for a falling D."""
    return constraint_lookup(cell, corner, "hold_rising", "fall_constraint", root=root)


def search_hold(context, data_slew, clock_slew, seed):
    """The least passing offset of D's fall after the measured edge, searched as knitshift.char searches."""
    vdd = context["corner"].vdd
    load = context["loads"][0]
    widening = (data_slew + clock_slew) * char.RAMP_PER_SLEW / 2
    search = char.Search(f"hold after a high-level D at D slew {data_slew / NS:g} ns, CLK slew {clock_slew / NS:g} ns",
                         -char.BRACKET - widening, char.BRACKET + widening, seed, char.SEEDED_STEP)
    with char.Table(context, "hold_history", ticks=True) as runs:
        clock, data, edge_time, checks = history_copy(vdd, data_slew, clock_slew, None)
        short = runs.run([(clock, data, load)], edge_time + clock_slew * char.RAMP_PER_SLEW + char.SETTLE,
                         char.REFERENCE_STEP)
        whole = runs.run([(clock, data, load)], checks[-1] + char.CHECK_MARGIN, char.QUIET_STEP)
        reference = char.output_edge(short, 0, vdd, edge_time, True)
        assert reference is not None, "the reference capture gives no CLK to Q"
        assert char.holds_q(whole, 0, vdd, True, checks), "the reference loses Q"

        while not search.converged() and search.runs < char.SEARCH_RUNS:
            offsets = search.next_offsets()
            made = [history_copy(vdd, data_slew, clock_slew, offset) for offset in offsets]
            waves = runs.run([(clock, data, load) for clock, data, _, _ in made],
                             max(copy[3][-1] for copy in made) + char.CHECK_MARGIN, char.HOLD_QUIET_STEP,
                             windows=[char.hold_window(data) for _, data, _, _ in made])
            for copy, (offset, (_, _, edge_time, checks)) in enumerate(zip(offsets, made)):
                search.record(offset, char.judge(waves, copy, vdd, edge_time, True, checks, reference["delay"]))
    return search.result()


# kn_tspc_dff_1 at slow can lose a captured 1 on the slow falling edge that ends the 50 ns level.
@pytest.mark.parametrize("cell, corner", [("kn_tspc_dff_2", "fast"), ("kn_tspc_dff_1", "slow")])
def test_hold_after_d_took_its_value_in_the_previous_high_level(request, cell, corner):
    context = search_context(cell, corner, fresh_folder(request, "tests-hold-history"))
    lookup = liberty_hold(cell, corner)
    data_slew, clock_slew = lookup.index_1[0] * NS, lookup.index_2[-1] * NS
    liberty = lookup.values[0][-1] * NS
    simulated = search_hold(context, data_slew, clock_slew, liberty)
    assert abs(liberty - simulated) <= allowed(simulated), (
        f"hold for a falling D at D slew {data_slew / NS:.4f} ns, CLK slew {clock_slew / NS:.4f} ns: "
        f"Liberty {liberty / PS:.1f} ps, re-simulated {simulated / PS:.1f} ps")


@pytest.mark.parametrize("offset", [None, -50 * PS, 30 * PS])
def test_history_copy_stores_zero_then_takes_one_in_the_high_level(offset):
    vdd, data_slew, clock_slew = 1.32, 0.0051 * NS, 0.3215 * NS
    clock, data, edge_time, (high_end, low_end) = history_copy(vdd, data_slew, clock_slew, offset)
    ramp = clock_slew * char.RAMP_PER_SLEW
    clock_corners = [time for time, _ in clock.points[1:]]
    durations = [later - earlier for earlier, later in zip(clock_corners[::2], clock_corners[1::2])]
    assert durations == pytest.approx([ramp] * 4, rel=1e-9, abs=0)
    (first_end, rise_start), (fall_end, measured_start) = (clock_corners[1], data.points[1][0]), \
        (clock_corners[3], clock_corners[4])
    assert data.points[1][1] == 0 and data.points[2][1] == vdd
    assert rise_start == pytest.approx(first_end + D_AFTER_RAMP, rel=1e-12, abs=0)
    assert measured_start - fall_end == pytest.approx(FLAT, rel=1e-12, abs=0)
    fall_middle = (data.points[3][0] + data.points[4][0]) / 2
    expected = REFERENCE_OFFSET if offset is None else offset
    assert fall_middle - edge_time == pytest.approx(expected, rel=1e-9, abs=1e-18)
    assert data.points[4][1] == 0
    assert high_end - (edge_time + ramp / 2) == pytest.approx(char.FOLLOWING_LEVEL, rel=1e-12, abs=0)
    assert low_end - (high_end + ramp) == pytest.approx(char.FOLLOWING_LOW, rel=1e-12, abs=0)
    assert clock.points[-1] == (high_end + ramp, 0)


def test_liberty_hold_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(LibertyError):
        liberty_hold("kn_tspc_dff_2", "fast", root=tmp_path)
    (tmp_path / "liberty").mkdir()
    (tmp_path / "liberty" / "kn_tspc_dff_2__fast.lib").write_text("library (x) { cell (")
    with pytest.raises(LibertyError):
        liberty_hold("kn_tspc_dff_2", "fast", root=tmp_path)


# signoff's arcs check of this grid point takes D in the clock-low level and judges Q
# about 3 ns after the edge. The cell then works at -344.8 ps, beyond 30% short of the
# Liberty's hold, which follows a D taken early in the previous clock-high level, the
# 50 ns level and the falling edge after it (knitshift:arcs:kn_nstspc_dff_2/slow/hold/
# CLK-D/fall in signoff/pending). This test stands in with knitshift.char's stimulus
# and criterion.
STAND_IN_CELL, STAND_IN_CORNER = "kn_nstspc_dff_2", "slow"
STAND_IN_SLEWS = (0.3009, 1.003)
SHORT = 0.3


def grid_hold(cell, corner, data_slew, clock_slew, root=BUILD.parent):
    """The Liberty's hold for a falling D at one grid point, in seconds."""
    lookup = constraint_lookup(cell, corner, "hold_rising", "fall_constraint", root=root)
    if data_slew not in lookup.index_1 or clock_slew not in lookup.index_2:
        raise LibertyError(f"{lookup.where}: D slew {data_slew} ns and CLK slew {clock_slew} ns are not a grid point")
    return lookup.values[lookup.index_1.index(data_slew)][lookup.index_2.index(clock_slew)] * NS


def test_hold_after_the_early_history_works_and_fails_30_percent_short(request):
    context = search_context(STAND_IN_CELL, STAND_IN_CORNER, fresh_folder(request, "tests-hold-history"))
    data_slew, clock_slew = (slew * NS for slew in STAND_IN_SLEWS)
    hold = grid_hold(STAND_IN_CELL, STAND_IN_CORNER, *STAND_IN_SLEWS)
    offsets = [hold, hold - SHORT * abs(hold)]
    kind, captured = char.CONSTRAINTS["hold_fall"]
    preset = char.constraint_copy(context, kind, captured, data_slew, clock_slew, 0.0, True)
    with char.Table(context, "hold_fall", (preset[0], preset[1], context["loads"][0], char.PRESET_END),
                    ticks=True) as runs:
        references = char.reference_delays(context, runs, "hold_fall", [clock_slew], data_slew, True)
        made = [char.constraint_copy(context, kind, captured, data_slew, clock_slew, offset, True)
                for offset in offsets]
        works, short = char.judged_copies(context, runs, "hold_fall", made, [clock_slew] * 2, references)
    assert works["passes"], f"the cell loses Q at the Liberty's hold of {hold / PS:.1f} ps"
    assert not short["passes"], f"the cell keeps Q at {offsets[1] / PS:.1f} ps, 30% short of {hold / PS:.1f} ps"


def test_grid_hold_refuses_a_point_off_the_grid():
    with pytest.raises(LibertyError, match="not a grid point"):
        grid_hold(STAND_IN_CELL, STAND_IN_CORNER, 0.3, 1.003)
