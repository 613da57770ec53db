import json
import math
from pathlib import Path

import pytest

from conftest import fresh_folder, sizing
from knitshift import bench, schematic, spice

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells/kn_nstspc_dff_1/kn_nstspc_dff_1.cdl"
PAPER = ROOT / "cells/kn_nstspc_dff_1/study/kn_nstspc_dff_1_paper.cdl"
RETENTION_ROW_NS = 50


def _retention_at_fast(cdl, name):
    """The sizing retention bench at the fast corner, searched up to the 50 ns of the retention rows."""
    build = ROOT / "build/tests-nstspc" / name
    code = sizing.main(["--bench", "retention", "--corner", "fast", "--cdl", str(cdl),
                        "--limit-ns", str(RETENTION_ROW_NS)], build=build)
    assert code == 0
    return json.loads((build / cdl.stem / "retention.json").read_text())["results"]["fast"]


def _lost_within_the_row(figure):
    return figure == "below 1 ns" or isinstance(figure, float) and figure < RETENTION_ROW_NS


def test_paper_topology_loses_its_state_within_50_ns():
    # The architecture predicts a loss in under 50 ns on at least one clock level.
    result = _retention_at_fast(PAPER, "paper")
    assert _lost_within_the_row(result["low_ns"]) or _lost_within_the_row(result["high_ns"]), result


def _paper_at_fast(request):
    """Setup of the sign-off benches on the study netlist at the fast corner."""
    folder = fresh_folder(request, "tests-nstspc")
    netlist = folder / "paper.spice"
    netlist.write_text("\n".join(schematic.ngspice_lines(PAPER)) + "\n")
    header = folder / "header.spice"
    header.write_text(spice.header(spice.corner("fast")))
    return bench.setup_from(netlist, header, folder / "bench")


def test_sign_off_bench_finds_the_paper_topology_losing_its_state(request):
    # The sign-off retention bench on the study netlist, searched up to the 50 ns of the rows.
    setup = _paper_at_fast(request)
    times = bench.retention_times(setup, [PAPER.stem], limit=RETENTION_ROW_NS * 1e-9)
    lost = [time is bench.BELOW or time is not None and time < RETENTION_ROW_NS * 1e-9 for time in times.values()]
    assert any(lost), times


def test_retention_step_agrees_with_a_fine_step(request):
    # A stored high Q is lost about 37 ns into a clock-low hold when D falls as the hold
    # starts. A 20 ps step must find that hold within one bisection step of the bench's step.
    setup = _paper_at_fast(request)
    limit = RETENTION_ROW_NS * 1e-9
    found = []
    for name, fine_step in (("bench", None), ("fine", 20e-12)):
        with bench.Simulator(setup, setup.folder / name, fine_step=fine_step) as run:
            found.append(bench.retention_case(run, PAPER.stem, "low", 1, bench.HOLD_START, limit=limit))
    assert all(isinstance(time, float) and 10e-9 < time < limit for time in found), found
    step = math.log(limit / bench.SHORTEST_HOLD) / 2 ** bench.RETENTION_STEPS
    assert abs(math.log(found[0] / found[1])) <= step * (1 + 1e-9), found


def test_our_change_holds_50_ns_on_both_levels():
    result = _retention_at_fast(CELL, "cell")
    assert result["low_ns"] == result["high_ns"] == f"above {RETENTION_ROW_NS} ns", result


@pytest.mark.parametrize("figure, lost", [(49.9, True), (50.1, False), ("below 1 ns", True), ("above 50 ns", False)])
def test_lost_within_the_row(figure, lost):
    assert _lost_within_the_row(figure) is lost
