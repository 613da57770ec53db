import math
import shutil

import pytest

from conftest import fresh_folder
from knitshift import char, spice
from knitshift.liberty_files import attribute, one_group, read_liberty, table, timing_type, timings
from knitshift.views import BUILD


NS, PS, PF = char.NS, char.PS, char.PF
PROJECT = BUILD.parent


@pytest.fixture
def folder(request):
    return fresh_folder(request, "tests-char")


# Search

def knee_model(knee, scale=250 * PS * PS, reference=100 * PS):
    """Push-out 1 + scale / (offset - knee) / reference above the knee, a wrong Q below it."""
    def result(offset):
        if offset <= knee:
            return {"passes": False, "right": False, "push_out": None}
        push_out = 1 + scale / (offset - knee) / reference
        return {"passes": push_out <= char.PUSH_OUT, "right": True, "push_out": push_out}
    return result


def limit_of(knee, scale=250 * PS * PS, reference=100 * PS):
    return knee + scale / reference / (char.PUSH_OUT - 1)


def step_model(limit):
    """Q kept at the edge with no push-out and lost later below the limit, as in a hold search."""
    def result(offset):
        if offset <= limit:
            return {"passes": False, "right": False, "push_out": 1.001}
        return {"passes": True, "right": True, "push_out": 1.001}
    return result


def searched(model, seed=0.0, spread=char.FIRST_STEP, low=-500 * PS, high=500 * PS):
    found = char.Search("test point", low, high, seed, spread)
    while not found.converged() and found.runs < char.SEARCH_RUNS:
        offsets = found.next_offsets()
        assert len(offsets) <= char.MOST_COPIES and all(low <= offset <= high for offset in offsets)
        for offset in offsets:
            found.record(offset, model(offset))
    return found


def assert_found(found, limit):
    value = found.result()
    assert limit <= value <= limit + char.RESOLUTION + 1e-18
    assert found.runs <= char.SEARCH_RUNS


@pytest.mark.parametrize("knee", [-300 * PS, -60 * PS, -3 * PS, 0.0, 17 * PS, 120 * PS, 400 * PS])
def test_search_finds_the_push_out_limit_on_both_sides_of_zero(knee):
    assert_found(searched(knee_model(knee)), limit_of(knee))


@pytest.mark.parametrize("error", [-60 * PS, -25 * PS, 25 * PS, 60 * PS])
def test_seeded_search_on_the_wrong_side_of_the_failure_point_still_finds_it(error):
    limit = limit_of(30 * PS)
    found = searched(knee_model(30 * PS), seed=limit + error, spread=char.SEEDED_STEP)
    assert_found(found, limit)
    assert found.seed == limit + error


def test_seed_outside_the_bracket_is_moved_to_its_nearer_end_in_both_orders():
    above = char.Search("test point", -500 * PS, 500 * PS, 700 * PS, char.SEEDED_STEP)
    below = char.Search("test point", -500 * PS, 500 * PS, -700 * PS, char.SEEDED_STEP)
    assert above.seed == 500 * PS and below.seed == -500 * PS
    assert max(above.next_offsets()) == 500 * PS
    assert min(below.next_offsets()) == -500 * PS
    assert_found(searched(knee_model(300 * PS), seed=700 * PS, spread=char.SEEDED_STEP), limit_of(300 * PS))
    assert_found(searched(knee_model(-400 * PS), seed=-700 * PS, spread=char.SEEDED_STEP), limit_of(-400 * PS))


def test_empty_bracket_is_refused():
    with pytest.raises(char.CharError, match="is empty"):
        char.Search("test point", 10 * PS, 10 * PS, 0.0, char.SEEDED_STEP)


def test_search_ends_only_when_the_bracket_is_within_the_resolution():
    def after(passing):
        found = char.Search("test point", -500 * PS, 500 * PS, 0.0, char.FIRST_STEP)
        found.record(10 * PS, {"passes": False, "right": True, "push_out": 1.2})
        found.record(passing, {"passes": True, "right": True, "push_out": 1.09})
        return found

    met = after(10 * PS + char.RESOLUTION)
    assert met.converged() and met.result() == 10 * PS + char.RESOLUTION
    missed = after(10 * PS + char.RESOLUTION + 0.001 * PS)
    assert not missed.converged()
    with pytest.raises(char.CharError, match="undecided"):
        missed.result()


def test_a_pass_near_the_push_out_limit_far_from_the_failure_point_does_not_end_the_search():
    # kn_tspc_dff_1 and kn_tspc_dff_2 at slow: 0 ps failed at 1.161 and 46.68 ps passed at
    # 1.0825, and the search took 46.68 ps because a push-out over 8% counted as converged.
    found = char.Search("test point", -500 * PS, 500 * PS, 0.0, 46.68 * PS)
    found.record(0.0, {"passes": False, "right": True, "push_out": 1.161})
    found.record(46.68 * PS, {"passes": True, "right": True, "push_out": 1.0825})
    assert not found.converged()

    # A knee model through both points puts the limit near 30 ps.
    knee = -49.2 * PS
    scale = 0.161 * 49.2 * PS * 100 * PS
    model = knee_model(knee, scale)
    assert model(0.0)["push_out"] == pytest.approx(1.161, abs=0.001)
    assert model(46.68 * PS)["push_out"] == pytest.approx(1.0825, abs=0.001)
    assert_found(searched(model, spread=46.68 * PS), limit_of(knee, scale))


@pytest.mark.parametrize("limit", [-230 * PS, -53.9 * PS, 0.3 * PS, 91.7 * PS])
def test_search_without_push_out_information_splits_the_bracket(limit):
    assert_found(searched(step_model(limit), seed=limit + 30 * PS, spread=char.SEEDED_STEP), limit)


def test_search_refuses_a_limit_just_past_the_passing_end():
    # The limit lies 1 ps beyond the bracket's passing end.
    knee = 501 * PS - 25 * PS
    with pytest.raises(char.CharError, match="fails at 500 ps, the passing end of the bracket"):
        searched(knee_model(knee))


def test_search_refuses_a_limit_just_past_the_failing_end():
    knee = -501 * PS - 25 * PS
    with pytest.raises(char.CharError, match="passes at -500 ps, the failing end of the bracket"):
        searched(knee_model(knee), seed=-490 * PS)


def test_search_limit_just_inside_each_end_is_found():
    assert_found(searched(knee_model(499 * PS - 25 * PS), seed=490 * PS), 499 * PS)
    assert_found(searched(knee_model(-499 * PS - 25 * PS), seed=-490 * PS), -499 * PS)


def test_search_takes_no_pass_below_a_fail():
    # kn_tspc_dff_2 at slow passed hold for a falling D at -46.7 ps and failed at 0 ps.
    found = char.Search("test point", -500 * PS, 500 * PS, 0.0, char.FIRST_STEP)
    found.record(-47 * PS, {"passes": True, "right": True, "push_out": 1.05})
    found.record(0.0, {"passes": False, "right": True, "push_out": 1.3})
    assert found.passing() is None and not found.converged()
    found.record(40 * PS, {"passes": True, "right": True, "push_out": 1.02})
    assert found.passing() == 40 * PS and found.failing() == 0.0


def test_search_with_a_pass_island_finds_the_limit_above_it():
    model = knee_model(20 * PS)

    def island(offset):
        if -60 * PS <= offset <= -30 * PS:
            return {"passes": True, "right": True, "push_out": 1.02}
        return model(offset)
    found = searched(island)
    assert found.result() >= limit_of(20 * PS) and island(found.result())["passes"]


def test_search_takes_the_least_pass_and_greatest_fail_in_either_order():
    samples = [(40 * PS, True), (20 * PS, True), (-10 * PS, False), (5 * PS, False)]
    for order in (samples, samples[::-1]):
        found = char.Search("test point", -500 * PS, 500 * PS, 0.0, char.FIRST_STEP)
        for offset, passes in order:
            found.record(offset, {"passes": passes, "right": passes, "push_out": 1.0 if passes else None})
        assert found.passing() == 20 * PS
        assert found.failing() == 5 * PS


def test_search_left_undecided_is_an_error():
    found = char.Search("test point", -500 * PS, 500 * PS, 0.0, char.FIRST_STEP)
    found.record(100 * PS, {"passes": True, "right": True, "push_out": 1.0})
    found.record(-100 * PS, {"passes": False, "right": False, "push_out": None})
    with pytest.raises(char.CharError, match="undecided"):
        found.result()


def test_parts_close_a_bracket_in_the_runs_left():
    assert char.parts(char.RESOLUTION, 1) == 0
    # Two offsets split 1.5 ps into three parts of 0.5 ps, and 1.6 ps needs three offsets.
    assert char.parts(2.99 * char.RESOLUTION, 1) == 2
    assert char.parts(3.01 * char.RESOLUTION, 1) == 3
    # Two runs of two offsets close nine parts.
    assert char.parts(8.98 * char.RESOLUTION, 2) == 2
    assert char.parts(9.01 * char.RESOLUTION, 2) == 3
    assert char.parts((char.MOST_COPIES + 0.98) * char.RESOLUTION, 1) == char.MOST_COPIES
    assert char.parts((char.MOST_COPIES + 1.01) * char.RESOLUTION, 1) is None
    assert char.parts(char.RESOLUTION * 1.1, 0) is None


def test_a_late_search_splits_the_bracket_so_that_the_last_run_closes_it():
    found = char.Search("test point", -500 * PS, 500 * PS, 0.0, char.FIRST_STEP)
    model = step_model(1.3 * PS)
    found.runs = char.SEARCH_RUNS - 1
    found.record(0.0, model(0.0))
    found.record(3.9 * PS, model(3.9 * PS))
    offsets = found.next_offsets()
    assert len(offsets) == 7
    for offset in offsets:
        found.record(offset, model(offset))
    assert found.converged() and found.runs == char.SEARCH_RUNS


def test_interpolation_is_exact_on_a_line_and_a_parabola():
    line = [(10 * PS, 2.0), (30 * PS, 6.0)]
    assert char.interpolate(line, 10.0) == pytest.approx(50 * PS)
    assert char.interpolate(line[::-1], 10.0) == pytest.approx(50 * PS)
    # Offset = value squared in ps.
    parabola = [(value * value * PS, value) for value in (1.0, 2.0, 4.0)]
    assert char.interpolate(parabola, 3.0) == pytest.approx(9 * PS)


def test_table_points_seed_from_finished_neighbours():
    data_slews = [0.02 * NS, 0.2 * NS, 1.0 * NS]
    clock_slews = [0.02 * NS, 0.1 * NS, 0.4 * NS, 1.0 * NS]
    points, neighbours = char.table_points("setup", data_slews, clock_slews)
    assert len(points) == 12
    assert points[6] == (0.2 * NS, 0.4 * NS) and points[11] == (1.0 * NS, 1.0 * NS)
    assert neighbours[0] == () and neighbours[1] == (0,) and neighbours[4] == (0,)
    assert neighbours[5] == (4, 1, 0)
    assert all(max(seeds, default=-1) < index for index, seeds in enumerate(neighbours))
    values = [10 * PS, 40 * PS, 0, 0, 25 * PS] + [0] * 7
    assert char.seed_of(neighbours[5], values) == pytest.approx(55 * PS)
    assert char.seed_of(neighbours[1], values) == 10 * PS

    points, neighbours = char.table_points("pulse_high", [char.PRESET_SLEW], data_slews)
    assert points == [(char.PRESET_SLEW, slew) for slew in data_slews]
    assert neighbours == [(), (0,), (1,)]


# Wave measurements

def test_crossing_interpolates_and_keeps_its_sense():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 1.0, 0.0, 1.0]
    assert char.crossing(times, values, 0.25, 0.0, True) == pytest.approx(1.25)
    assert char.crossing(times, values, 0.25, 0.0, False) == pytest.approx(2.75)
    assert char.crossing(times, values, 0.25, 2.0, True) == pytest.approx(3.25)
    assert char.crossing(times, values, 2.0, 0.0, True) is None


def test_integral_of_a_window_inside_the_samples():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 2.0]
    # 2t from 0.5 to 1 gives 0.75, and 2 from 1 to 1.5 gives 1.0.
    assert char.integral(times, values, 0.5, 1.5) == pytest.approx(1.75)


def test_output_edge_measures_delay_and_twenty_to_eighty_transition():
    vdd = 1.0
    times = [k * PS for k in range(0, 201)]
    q = [min(max((time - 100 * PS) / (50 * PS), 0.0), 1.0) for time in times]
    waves = {"time": times, "v(q0)": q}
    edge = char.output_edge(waves, 0, vdd, 90 * PS, True)
    assert edge["delay"] == pytest.approx(35 * PS, rel=1e-9, abs=0)
    assert edge["slew"] == pytest.approx(30 * PS, rel=1e-9, abs=0)
    assert char.output_edge(waves, 0, vdd, 90 * PS, False) is None


def captured_and_lost(rising, lost_at):
    """Waves of one copy whose Q takes the captured value at 1 ns and loses it at lost_at."""
    vdd = 1.0
    times = [0.0, 1.0 * NS, 1.1 * NS, lost_at, lost_at + 0.1 * NS, 10 * NS]
    high = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    return {"time": times, "v(q0)": high if rising else [vdd - value for value in high]}


@pytest.mark.parametrize("rising", [True, False])
def test_judge_fails_a_copy_that_loses_q_before_its_last_check(rising):
    waves = captured_and_lost(rising, 6 * NS)
    reference = 50 * PS
    kept = char.judge(waves, 0, 1.0, 1.0 * NS, rising, (5 * NS,), reference)
    assert kept["passes"] and kept["right"]
    assert kept["push_out"] == pytest.approx(1.0, rel=1e-9, abs=0)
    lost = char.judge(waves, 0, 1.0, 1.0 * NS, rising, (5 * NS, 7 * NS), reference)
    assert not lost["passes"] and not lost["right"]
    early = char.judge(waves, 0, 1.0, 1.0 * NS, rising, (7 * NS, 5 * NS), reference)
    assert not early["passes"]


@pytest.mark.parametrize("rising", [True, False])
def test_q_at_half_vdd_is_held_in_neither_sense(rising):
    waves = {"time": [0.0, 1 * NS, 2 * NS], "v(q0)": [0.5, 0.5, 0.5 + (1e-6 if rising else -1e-6)]}
    assert not char.holds_q(waves, 0, 1.0, rising, (1 * NS,))
    assert char.holds_q(waves, 0, 1.0, rising, (2 * NS,))
    assert not char.holds_q(waves, 0, 1.0, rising, (2 * NS, 1 * NS))


def test_judge_of_a_check_past_the_waves_fails():
    with pytest.raises(char.CharError, match="no wave point"):
        char.judge(captured_and_lost(True, 6 * NS), 0, 1.0, 1.0 * NS, True, (5 * NS, 11 * NS), 60 * PS)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_setup_and_hold_copies_read_q_after_the_falling_clock_edge(kind):
    context = {"corner": spice.corner("slow")}
    clock_slew = 2.5074 * NS
    ramp = clock_slew * char.RAMP_PER_SLEW
    clock, _, edge_time, (high_end, low_end) = char.constraint_copy(context, kind, 1, 40.1 * PS, clock_slew,
                                                                    -150 * PS, True)
    assert high_end - (edge_time + ramp / 2) == pytest.approx(char.FOLLOWING_LEVEL, rel=1e-12, abs=0)
    assert clock.points[-2] == (high_end, context["corner"].vdd)
    assert clock.points[-1] == (high_end + ramp, 0)
    assert low_end - (high_end + ramp) == pytest.approx(char.FOLLOWING_LOW, rel=1e-12, abs=0)


@pytest.mark.parametrize("kind", ["pulse_high", "pulse_low"])
def test_pulse_copies_read_q_once_after_the_following_level(kind):
    context = {"corner": spice.corner("typ")}
    clock, _, _, checks = char.constraint_copy(context, kind, 1, char.PRESET_SLEW, 0.1 * NS, 200 * PS)
    assert len(checks) == 1
    assert checks[0] - clock.points[-1][0] == pytest.approx(char.FOLLOWING_LEVEL, rel=1e-12, abs=0)


def test_pulse_shorter_than_its_ramp_is_a_triangle_of_the_right_width():
    wave = char.Wave(1.0)
    middle = wave.pulse(1 * NS, 0.1 * NS, 0.3 * NS)
    times = [time for time, _ in wave.points]
    values = [value for _, value in wave.points]
    rise = char.crossing(times, values, 0.5, 0.0, True)
    fall = char.crossing(times, values, 0.5, 0.0, False)
    assert rise == pytest.approx(middle)
    assert fall - rise == pytest.approx(0.1 * NS)
    assert max(values) < 1.0


def test_tick_lists_stay_short_and_cover_the_windows():
    lists = char.tick_lists([(1 * NS, 6 * NS), (5 * NS, 7 * NS)], 10 * NS)
    assert len(lists) == char.TICK_SOURCES
    corners = []
    for values in lists:
        numbers = [float(word) for word in values.split()]
        assert len(numbers) <= 2 * (char.TICKS_PER_SOURCE + 2)
        corners += numbers[2:-2:2]
    assert min(corners) == pytest.approx(1 * NS)
    assert max(corners) >= 7 * NS
    gaps = [b - a for a, b in zip(sorted(corners), sorted(corners)[1:])]
    assert max(gaps) <= char.EDGE_STEP * 1.0001


def test_tick_lists_refuse_more_windows_than_sources():
    with pytest.raises(char.CharError, match="tick sources"):
        char.tick_lists([(0.0, 500 * NS)], 600 * NS)


def test_hold_window_surrounds_the_last_d_change():
    data = char.Wave(1.2, 1)
    data.edge(3.3 * NS, 50 * PS)
    data.edge(8 * NS, 0.6 * NS)
    begin, end = char.hold_window(data)
    assert begin == pytest.approx(8 * NS - char.BEFORE_CHANGE)
    assert end == pytest.approx(9 * NS + char.AFTER_CHANGE)


def test_wave_from_a_later_start_keeps_its_level_and_shifts_its_corners():
    clock = char.Wave(1.0)
    clock.edge(1 * NS, 60 * PS)
    clock.edge(6 * NS, 60 * PS)
    numbers = [float(word) for word in clock.pwl(8 * NS, 4.5 * NS).split()]
    assert numbers[:2] == [0.0, 1.0]
    assert numbers[2] == pytest.approx(1.5 * NS)
    assert numbers[4] == pytest.approx(1.6 * NS)
    with pytest.raises(char.CharError, match="changes across 1.05 ns"):
        clock.pwl(8 * NS, 1.05 * NS)


@pytest.mark.parametrize("stop_ns, last_ns", [(8, 9), (4.01, 5.01), (3.99, 5.0)])
def test_wave_times_rise_when_the_last_edge_ends_after_the_stop(stop_ns, last_ns):
    # A 1 ns ramp from 4.0 ns: the list ends 1 ns past the stop, or at the ramp's end where that is later.
    clock = char.Wave(1.0)
    clock.edge(4 * NS, 0.6 * NS)
    numbers = [float(word) for word in clock.pwl(stop_ns * NS).split()]
    times = numbers[::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == pytest.approx(last_ns * NS, rel=1e-9, abs=0)
    assert numbers[-1] == 1.0


# Tables and their output

def test_read_waves_refuses_garbled_and_short_files(folder):
    path = folder / "point_0.txt"
    path.write_text(" time i(vvdd) v(q0)\n" + "".join(f"{k}e-12 1e-6 0.5\n" for k in range(20)))
    assert len(char.read_waves(path, 1)["time"]) == 20

    path.write_text(" time i(vvdd) v(q0)\n" + "".join(f"{k}e-12 1e-6 0.5\n" for k in range(20)) + "1e-9 x 0.5\n")
    with pytest.raises(char.CharError, match="not a row of numbers"):
        char.read_waves(path, 1)

    path.write_text(" time i(vvdd) v(q0)\n" + "".join(f"{k}e-12 1e-6\n" for k in range(20)))
    with pytest.raises(char.CharError, match="values under"):
        char.read_waves(path, 1)

    path.write_text(" time i(vvdd) v(q0)\n" + "".join(f"{k}e-12 nan 0.5\n" for k in range(20)))
    with pytest.raises(char.CharError, match="not finite"):
        char.read_waves(path, 1)

    path.write_text(" time i(vvdd) v(q0)\n1e-12 1e-6 0.5\n")
    with pytest.raises(char.CharError, match="time points"):
        char.read_waves(path, 1)

    path.write_text(" time i(vvdd)\n" + "".join(f"{k}e-12 1e-6\n" for k in range(20)))
    with pytest.raises(char.CharError, match=r"no column v\(q0\)"):
        char.read_waves(path, 1)

    with pytest.raises(char.CharError, match="was not written"):
        char.read_waves(folder / "point_1.txt", 1)


def small_cell():
    return {"name": "kn_tspc_dff_1", "clock": "CLK", "data": "D", "output": "Q"}


def table_context(folder, ports=("D", "CLK", "Q", "VDD", "VSS")):
    netlist = PROJECT / "build" / "extracted" / "kn_tspc_dff_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make lib first")
    return {"cell": small_cell(), "corner": spice.corner("typ"), "netlist": netlist, "ports": list(ports),
            "folder": folder}


def clocked_copy(vdd):
    clock, data = char.Wave(vdd), char.Wave(vdd)
    clock.edge(1 * NS, 50 * PS)
    return clock, data, 1 * PF / 1000


def test_table_runs_one_transient_after_another_in_one_process(folder):
    context = table_context(folder)
    with char.Table(context, "good") as table:
        first = table.run([clocked_copy(1.2)] * 2, 2 * NS, 0.1 * NS)
        second = table.run([clocked_copy(1.2)] * 2, 3 * NS, 0.1 * NS)
    assert first["time"][-1] >= 2 * NS * (1 - 1e-6) and second["time"][-1] >= 3 * NS * (1 - 1e-6)
    assert (folder / "good" / "good_0.log").read_text().count("No. of Data Rows") == 2


def test_table_fails_on_a_run_that_ngspice_refuses(folder):
    context = table_context(folder)
    with pytest.raises(char.CharError, match="garbled"):
        with char.Table(context, "broken") as table:
            table.select(1, False)
            table.session.command = lambda text, run=table.session.command: run(text.replace("tran ", "garbled "))
            table.run([clocked_copy(1.2)], 2 * NS, 0.1 * NS)


def test_table_fails_when_ngspice_ends_in_a_run(folder):
    context = table_context(folder)
    with pytest.raises(char.CharError, match="ngspice ended"):
        with char.Table(context, "ended") as table:
            table.select(1, False)
            table.session.command = lambda text, run=table.session.command: run(text.replace("tran ", "quit\ntran "))
            table.run([clocked_copy(1.2)], 2 * NS, 0.1 * NS)


def test_table_switches_between_circuits_of_different_copies(folder):
    context = table_context(folder)
    with char.Table(context, "copies") as table:
        one = table.run([clocked_copy(1.2)], 2 * NS, 0.1 * NS)
        three = table.run([clocked_copy(1.2)] * 3, 2 * NS, 0.1 * NS)
        again = table.run([clocked_copy(1.2)], 2 * NS, 0.1 * NS)
        with pytest.raises(char.CharError, match="at least one copy"):
            table.run([], 2 * NS, 0.1 * NS)
    assert "v(q2)" in three and "v(q1)" not in one and "v(q1)" not in again
    assert table.circuits == [(3, False), (1, False)]


def preset_waves(vdd, offset):
    """A copy that stores 0 by 4.5 ns and captures 1 at a clock edge at 6 ns with D rising offset before it."""
    clock, data = char.Wave(vdd), char.Wave(vdd)
    clock.edge(1 * NS, 50 * PS)
    clock.edge(3 * NS, 50 * PS)
    edge = clock.edge(6 * NS, 50 * PS)
    data.edge(edge - offset, 50 * PS)
    return clock, data, edge


def test_runs_from_the_preset_state_agree_with_runs_from_time_zero(folder):
    context = table_context(folder)
    clock, data, _ = preset_waves(1.2, 100 * PS)
    offsets = [100 * PS, 30 * PS]
    made = [preset_waves(1.2, offset) for offset in offsets]
    copies = [(clock, data, 1 * PF / 1000) for clock, data, _ in made]
    with char.Table(context, "preset", (clock, data, 1 * PF / 1000, char.PRESET_END)) as table:
        whole = table.run(copies, 8 * NS, 0.1 * NS, whole=True)
        preset = table.run(copies, 8 * NS, 0.1 * NS)
        assert table.state and any(node.startswith("x{copy}.") for node, _ in table.state)
    assert preset["time"][0] == pytest.approx(char.PRESET_END)
    for copy, (_, _, edge) in enumerate(made):
        first = char.output_edge(whole, copy, 1.2, edge, True)["delay"]
        second = char.output_edge(preset, copy, 1.2, edge, True)["delay"]
        assert abs(first - second) <= 0.05 * PS


def test_table_refuses_a_run_that_does_not_begin_with_its_preset(folder):
    context = table_context(folder)
    clock, data, _ = preset_waves(1.2, 100 * PS)
    late = char.Wave(1.2)
    late.edge(2 * NS, 50 * PS)
    with pytest.raises(char.CharError, match="does not begin with the table's preset"):
        with char.Table(context, "preset", (clock, data, 1 * PF / 1000, char.PRESET_END)) as table:
            table.run([(clock, late, 1 * PF / 1000)], 8 * NS, 0.1 * NS)


@pytest.mark.parametrize("nodes, message", [
    ("", "holds no node voltages of the cell"),
    (".ic v(q0) = high\n", "cannot read the line"),
    (".ic q0 1.2\n", "cannot read the line"),
])
def test_table_refuses_a_garbled_preset_state(folder, monkeypatch, nodes, message):
    context = table_context(folder)
    clock, data, _ = preset_waves(1.2, 100 * PS)
    transient = char.Table.transient

    def garbled(table, *arguments, **options):
        waves = transient(table, *arguments, **options)
        table.nodes_path(table.count - 1).write_text(nodes)
        return waves

    monkeypatch.setattr(char.Table, "transient", garbled)
    with pytest.raises(char.CharError, match=message):
        with char.Table(context, "preset", (clock, data, 1 * PF / 1000, char.PRESET_END)) as table:
            table.run([(clock, data, 1 * PF / 1000)], 8 * NS, 0.1 * NS)


def test_table_refuses_a_window_without_short_steps(folder, monkeypatch):
    context = table_context(folder)
    clock, data, edge = preset_waves(1.2, 100 * PS)
    with char.Table(context, "ticks", ticks=True) as table:
        waves = table.run([(clock, data, 1 * PF / 1000)], 8 * NS, 0.1 * NS, windows=[(5.5 * NS, 6.5 * NS)])
        inside = [time for time in waves["time"] if 5.5 * NS <= time <= 6.5 * NS]
        assert max(b - a for a, b in zip(inside, inside[1:])) <= char.EDGE_STEP * 1.001
        monkeypatch.setattr(char, "tick_lists", lambda windows, stop: [f"0 0 {stop + 1 * NS:.6e} 0"] * char.TICK_SOURCES)
        with pytest.raises(char.CharError, match="the time step exceeds"):
            table.run([(clock, data, 1 * PF / 1000)], 8 * NS, 0.1 * NS, windows=[(5.5 * NS, 6.5 * NS)])
    with char.Table(context, "plain") as table:
        with pytest.raises(char.CharError, match="no tick sources"):
            table.run([(clock, data, 1 * PF / 1000)], 8 * NS, 0.1 * NS, windows=[(5.5 * NS, 6.5 * NS)])


def test_table_refuses_a_port_the_bench_cannot_drive(folder):
    context = table_context(folder, ports=("D", "CLK", "RESET_B", "Q", "VDD", "VSS"))
    with pytest.raises(char.CharError, match="RESET_B"):
        with char.Table(context, "ports") as table:
            table.run([clocked_copy(1.2)], 2 * NS, 0.1 * NS)


# Cell settings

def test_read_cell_refuses_unknown_cells_and_bad_settings(folder):
    with pytest.raises(char.CharError, match="unknown cell 'nocell'"):
        char.read_cell("nocell")

    root = folder / "project"
    (root / "cells" / "kn_example_1").mkdir(parents=True)
    settings = root / "cells" / "kn_example_1" / "char.toml"
    good = ('clock = "CLK"\nedge = "rising"\ndata = "D"\noutput = "Q"\n'
            'loads_pf = [0.001, 0.004, 0.012, 0.03, 0.07]\n[clock_slope_ns]\ntyp = 2.0\n')
    settings.write_text(good)
    cell = char.read_cell("kn_example_1", root)
    assert char.clock_limit(cell, spice.corner("typ")) == pytest.approx(1.0 * NS)
    with pytest.raises(char.CharError, match="no figure for slow"):
        char.clock_limit(cell, spice.corner("slow"))

    settings.write_text(good.replace("0.001, 0.004", "0.004, 0.001"))
    with pytest.raises(char.CharError, match="five rising positive loads"):
        char.read_cell("kn_example_1", root)
    settings.write_text(good.replace('edge = "rising"', 'edge = "falling"'))
    with pytest.raises(char.CharError, match="only rising"):
        char.read_cell("kn_example_1", root)
    settings.write_text(good.replace('clock = "CLK"', 'clock = "CLK_N"'))
    with pytest.raises(char.CharError, match="kn_example_1 has clock, data and output pins CLK_N, D, Q"):
        char.read_cell("kn_example_1", root)
    settings.write_text(good.replace('output = "Q"\n', ""))
    with pytest.raises(char.CharError, match="output is missing"):
        char.read_cell("kn_example_1", root)
    settings.write_text(good + "[[garbled\n")
    with pytest.raises(char.CharError):
        char.read_cell("kn_example_1", root)


def test_clock_limit_keeps_half_the_slope_figure_and_stops_at_the_kit_slew():
    corner = spice.corner("fast")
    cell = {"path": "char.toml", "clock_slope_ns": {"fast": 1.25}}
    assert char.clock_limit(cell, corner) == pytest.approx(0.625 * NS)
    cell["clock_slope_ns"]["fast"] = 10
    assert char.clock_limit(cell, corner) == pytest.approx(char.KIT_LARGEST_SLEW)


def test_extracted_netlist_without_a_layout_fails(folder):
    with pytest.raises(char.CharError, match="no layout at"):
        char.extracted_netlist("kn_tspc_dff_1", folder, "build")


# Liberty and the command

def synthetic_figures():
    """Figures of a small made-up run, with unequal values so that rows and columns can be told apart."""
    corner = spice.corner("typ")
    slews = [0.02 * NS, 0.1 * NS, 0.3 * NS, 0.6 * NS, 1.0 * NS]
    loads = [0.001 * PF, 0.01 * PF, 0.03 * PF, 0.07 * PF, 0.15 * PF]
    data_slews = [0.02 * NS, 0.2 * NS, 0.5 * NS, 1.0 * NS]
    setup_clock_slews = [0.02 * NS, 0.1 * NS, 0.2 * NS, 0.5 * NS, 1.0 * NS]
    hold_clock_slews = [0.02 * NS, 0.3 * NS, 1.0 * NS]
    constraint_slews = {"setup_rise": ([0.02 * NS, 0.05 * NS, 0.2 * NS, 0.3 * NS, 0.5 * NS, 1.0 * NS],
                                       setup_clock_slews),
                        "setup_fall": (data_slews, setup_clock_slews),
                        "hold_rise": (data_slews, hold_clock_slews), "hold_fall": (data_slews, hold_clock_slews)}
    pulse_slews = [0.02 * NS, 0.2 * NS, 1.0 * NS]

    def grid(base, row_step, column_step, rows, columns):
        return [[base + row * row_step + column * column_step for column in range(columns)] for row in range(rows)]

    delay = {name: grid(base, 10 * PS, 1 * PS, 5, 5) for name, base in
             (("cell_rise", 100 * PS), ("cell_fall", 120 * PS), ("rise_transition", 30 * PS),
              ("fall_transition", 25 * PS))}
    delay["rise_energy"] = grid(5e-15, 1e-16, 1e-17, 5, 5)
    delay["fall_energy"] = grid(4e-15, 1e-16, 1e-17, 5, 5)

    def power(base):
        return {level: {"rise_energy": [(base + 2 * level) * 1e-15] * 5,
                        "fall_energy": [(base + 2 * level + 1) * 1e-15] * 5,
                        "rise_charge": [3.6e-15] * 5, "fall_charge": [3.6e-15] * 5} for level in (0, 1)}

    constraints = {name: grid(value, 5 * PS, 1 * PS, *map(len, constraint_slews[name]))
                   for name, value in (("setup_rise", 10 * PS), ("setup_fall", -40 * PS), ("hold_rise", 20 * PS),
                                       ("hold_fall", -5 * PS))}
    constraints["pulse_high_q1"] = [[60 * PS, 80 * PS, 300 * PS]]
    constraints["pulse_high_q0"] = [[65 * PS, 75 * PS, 310 * PS]]
    constraints["pulse_low_q1"] = [[70 * PS, 90 * PS, 320 * PS]]
    constraints["pulse_low_q0"] = [[70 * PS, 95 * PS, 300 * PS]]
    states = [{"clock": c, "data": d, "stored": q, "power_w": (1 + c + 2 * d + 4 * q) * 1e-10,
               "method": "operating point"} for c, d, q in char.LEAKAGE_STATES]
    return {"cell": {"name": "kn_example_1", "clock": "CLK", "data": "D", "output": "Q", "area_um2": 29.0304},
            "corner": corner, "clock_limit": 1.0 * NS, "clock_slews": slews, "constraint_slews": constraint_slews,
            "pulse_slews": pulse_slews,
            "loads": loads, "delay": delay, "clock_power": power(1), "data_power": power(5), "leakage": states,
            "constraints": constraints}


def test_liberty_text_reads_back_with_its_tables_in_place(folder):
    path = folder / "kn_example_1__typ.lib"
    path.write_text(char.liberty_text(synthetic_figures()))
    cell = one_group(read_liberty(path), "cell", "kn_example_1")
    arc = timings(one_group(cell, "pin", "Q"), "rising_edge")[0]
    rise = table(arc, "cell_rise")
    assert rise.index_1 == pytest.approx([0.02, 0.1, 0.3, 0.6, 1.0])
    assert rise.values[1][2] == pytest.approx(0.112)
    setup = table(timings(one_group(cell, "pin", "D"), "setup_rising")[0], "fall_constraint")
    assert setup.index_1 == pytest.approx([0.02, 0.2, 0.5, 1.0])
    assert setup.index_2 == pytest.approx([0.02, 0.1, 0.2, 0.5, 1.0])
    assert setup.values[2][0] == pytest.approx(-0.03)
    assert setup.values[0][4] == pytest.approx(-0.036)
    setup_rise = table(timings(one_group(cell, "pin", "D"), "setup_rising")[0], "rise_constraint")
    assert setup_rise.template == "constraint_6x5" and setup.template == "constraint_4x5"
    assert setup_rise.index_1 == pytest.approx([0.02, 0.05, 0.2, 0.3, 0.5, 1.0])
    assert setup_rise.index_2 == pytest.approx([0.02, 0.1, 0.2, 0.5, 1.0])
    assert setup_rise.values[5][1] == pytest.approx(0.036)
    hold = table(timings(one_group(cell, "pin", "D"), "hold_rising")[0], "rise_constraint")
    assert hold.index_1 == pytest.approx([0.02, 0.2, 0.5, 1.0])
    assert hold.index_2 == pytest.approx([0.02, 0.3, 1.0])
    assert hold.values[3][2] == pytest.approx(0.037)
    width = table(timings(one_group(cell, "pin", "CLK"), "min_pulse_width")[0], "rise_constraint")
    assert width.index_1 == pytest.approx([0.02, 0.2, 1.0])
    assert width.values[0] == pytest.approx([0.065, 0.08, 0.31])
    text = path.read_text()
    assert text.startswith("/* Generated by python -m knitshift.char")
    assert 'when : "CLK&D&Q";' in text
    assert 'when : "D&Q";' in text and 'when : "!D&!Q";' in text
    assert "max_transition : 1;" in text


def test_liberty_text_puts_each_figure_under_its_own_group(folder):
    figures = synthetic_figures()
    path = folder / "kn_example_1__typ.lib"
    path.write_text(char.liberty_text(figures))
    cell = one_group(read_liberty(path), "cell", "kn_example_1")

    def pin(name):
        return one_group(cell, "pin", name)

    # In the Liberty's ns and pJ, because pytest.approx allows 1e-12 besides its relative tolerance
    def rows(parent, kind):
        return table(parent, kind).values

    def approx(expected, unit):
        return [pytest.approx([value / unit for value in row]) for row in expected]

    arc = timings(pin("Q"), "rising_edge", "CLK")[0]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert rows(arc, kind) == approx(figures["delay"][kind], NS)

    # Internal power by `when`, each state and edge with its own energy
    for name, states, power in (("CLK", {"!D&!Q": 0, "D&Q": 1}, figures["clock_power"]),
                                ("D", {"!CLK": 0, "CLK": 1}, figures["data_power"])):
        groups = pin(name).get_groups("internal_power")
        assert sorted(attribute(group, "when") for group in groups) == sorted(states)
        for group in groups:
            energies = power[states[attribute(group, "when")]]
            for edge in ("rise", "fall"):
                assert rows(group, f"{edge}_power") == approx([energies[f"{edge}_energy"]], PF)

    # Setup and hold on the rising edge only, each edge of D with its own table
    checks = timings(pin("D"), related_pin="CLK")
    assert sorted(timing_type(timing) for timing in checks) == ["hold_rising", "setup_rising"]
    for timing in checks:
        check = timing_type(timing).removesuffix("_rising")
        for edge in ("rise", "fall"):
            assert rows(timing, f"{edge}_constraint") == approx(figures["constraints"][f"{check}_{edge}"], NS)

    # Clock high takes the wider of 60, 80, 300 and 65, 75, 310 ps; clock low of 70, 90, 320 and 70, 95, 300 ps
    width = timings(pin("CLK"), "min_pulse_width", "CLK")[0]
    assert rows(width, "rise_constraint") == approx([[65, 80, 310]], NS / PS)
    assert rows(width, "fall_constraint") == approx([[70, 95, 320]], NS / PS)

    leakage = {attribute(group, "when"): attribute(group, "value") for group in cell.get_groups("leakage_power")}
    assert leakage == {f"{'' if c else '!'}CLK&{'' if d else '!'}D&{'' if q else '!'}Q":
                       pytest.approx(100 * (1 + c + 2 * d + 4 * q)) for c, d, q in char.LEAKAGE_STATES}


def write_fake_run(monkeypatch, error=None):
    def fake(cell, corner, out, root, build, progress=print):
        if error:
            raise error
        figures = synthetic_figures()
        figures["cell"]["name"] = cell
        return figures
    monkeypatch.setattr(char, "characterise", fake)


def test_ci_path_run_leaves_liberty_untouched(folder, monkeypatch):
    root = folder / "project"
    (root / "liberty").mkdir(parents=True)
    committed = root / "liberty" / "kn_example_1__typ.lib"
    committed.write_text("committed\n")
    write_fake_run(monkeypatch)

    assert char.main(["--cell", "kn_example_1", "--corner", "typ", "--out", "build/liberty"], root=root) == 0
    assert committed.read_text() == "committed\n"
    assert (root / "build" / "liberty" / "kn_example_1__typ.lib").is_file()
    assert (root / "build" / "char" / "kn_example_1__typ.json").is_file()

    # As a user types it, the command writes liberty/.
    assert char.main(["--cell", "kn_example_1", "--corner", "typ"], root=root) == 0
    assert committed.read_text().startswith("/* Generated by python -m knitshift.char")


@pytest.mark.parametrize("error", [char.CharError("garbled ngspice log"),
                                   spice.SimulationError("unknown corner 'nocorner'")])
def test_failed_run_leaves_no_liberty_and_says_why(folder, monkeypatch, capsys, error):
    root = folder / "project"
    stale = root / "build" / "liberty" / "kn_example_1__typ.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")
    record = root / "build" / "char" / "kn_example_1__typ.json"
    record.parent.mkdir(parents=True)
    record.write_text("{}\n")
    write_fake_run(monkeypatch, error)

    assert char.main(["--cell", "kn_example_1", "--corner", "typ", "--out", "build/liberty"], root=root) == 1
    assert not stale.exists() and not record.exists()
    assert str(error) in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "nocell", "--corner", "typ"], "unknown cell 'nocell'"),
    (["--cell", "kn_tspc_dff_1", "--corner", "nocorner"], "unknown corner 'nocorner'"),
])
def test_unknown_cell_or_corner_fails_before_any_simulation(folder, capsys, arguments, message):
    out = folder / "liberty"
    assert char.main(arguments + ["--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_missing_layout_fails_with_no_liberty(folder, capsys):
    root = folder / "project"
    shutil.copytree(PROJECT / "cells" / "kn_tspc_dff_1", root / "cells" / "kn_tspc_dff_1")
    shutil.copytree(PROJECT / "signoff", root / "signoff")
    (root / "build" / "lef").mkdir(parents=True)
    shutil.copy(PROJECT / "lef" / "kn_tspc_dff_1.lef", root / "build" / "lef")
    assert char.main(["--cell", "kn_tspc_dff_1", "--corner", "typ", "--out", "build/liberty"], root=root) == 1
    assert "no layout at" in capsys.readouterr().err
    assert not (root / "build" / "liberty" / "kn_tspc_dff_1__typ.lib").exists()


def test_energy_less_the_static_power_after_the_edge_by_hand():
    # 4 uA in the old state, a 10 fC pulse at the edge and 1 uA in the new state, at 1 V.
    times = [0.0, 1 * NS, 1.5 * NS, 2 * NS, 3 * NS]
    current = [-4e-6, -4e-6, -1e-6 - 20e-6, -1e-6, -1e-6]
    waves = {"time": times, "i(vvdd)": current}
    # From 1 to 3 ns the supply gives 0.5 ns of the ramp from 4 to 21 uA, 0.5 ns of the
    # ramp from 21 to 1 uA and 1 ns of 1 uA, less 2 ns of the 1 uA that stays.
    total = (4 + 21) / 2 * 0.5e-15 + (21 + 1) / 2 * 0.5e-15 + 1 * 1e-15
    # pytest.approx alone would also take 1e-12 J either side, a hundred times this energy
    assert char.supply_energy(waves, 1.0, 1 * NS, 3 * NS) == pytest.approx(total - 1e-6 * 2 * NS, rel=1e-6, abs=0)
    assert math.isclose(char.supply_energy(waves, 1.0, 2 * NS, 3 * NS), 0.0, abs_tol=1e-24)


def test_greater_takes_the_greater_of_each_point_in_either_order():
    first, second = [[60 * PS, 90 * PS]], [[70 * PS, 80 * PS]]
    assert char.greater(first, second) == [[70 * PS, 90 * PS]]
    assert char.greater(second, first) == [[70 * PS, 90 * PS]]
    first, second = [[1 * PS, -5 * PS], [-7 * PS, 4 * PS]], [[2 * PS, -6 * PS], [-8 * PS, 3 * PS]]
    assert char.greater(first, second) == [[2 * PS, -5 * PS], [-7 * PS, 4 * PS]]
    assert char.greater(second, first) == [[2 * PS, -5 * PS], [-7 * PS, 4 * PS]]


@pytest.mark.parametrize("other", [[[70 * PS]], [[70 * PS, 80 * PS], [1 * PS, 2 * PS]], []])
def test_greater_refuses_tables_of_another_shape(other):
    with pytest.raises(char.CharError, match="differ in shape"):
        char.greater([[60 * PS, 90 * PS]], other)


def test_netlist_that_cannot_be_extracted_fails_with_no_liberty(folder, capsys):
    root = folder / "project"
    for part in ("cells", "signoff", "lef"):
        shutil.copytree(PROJECT / part, root / part)
    (root / "build" / "gds").mkdir(parents=True)
    (root / "build" / "gds" / "kn_tspc_dff_1.gds").write_text("not a layout\n")
    (root / "build" / "lef").mkdir(parents=True)
    shutil.copy(PROJECT / "lef" / "kn_tspc_dff_1.lef", root / "build" / "lef")
    assert char.main(["--cell", "kn_tspc_dff_1", "--corner", "typ", "--out", "build/liberty"], root=root) == 1
    assert "signoff extract failed for kn_tspc_dff_1" in capsys.readouterr().err
    assert not (root / "build" / "liberty" / "kn_tspc_dff_1__typ.lib").exists()
    assert not (root / "build" / "extracted" / "kn_tspc_dff_1.spice").exists()
