import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from knitshift import layout
from knitshift import schematic as cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DFF = ROOT / "cells/kn_tspc_dff_1/kn_tspc_dff_1.cdl"
# Gat.a of the kit, the one gate length that lclayout draws
GATE_NM = 130


def test_schematic_of_the_dff():
    schematic = cdl.read(DFF, "kn_tspc_dff_1")
    assert schematic["ports"] == ["D", "CLK", "Q", "VDD", "VSS"]
    assert schematic["directions"] == {"D": "I", "CLK": "I", "Q": "O", "VDD": "B", "VSS": "B"}
    assert len(schematic["devices"]) == 11


def test_lclayout_netlist_copy(tmp_path):
    schematic = cdl.read(DFF, "kn_tspc_dff_1")
    copy = tmp_path / "kn_tspc_dff_1.sp"
    layout.write_lclayout_netlist(schematic, "kn_tspc_dff_1", copy, GATE_NM)
    devices = [line.split() for line in copy.read_text().splitlines() if line.startswith("M")]
    assert len(devices) == 11
    models = [device[5] for device in devices]
    assert models.count("nmos") == 6 and models.count("pmos") == 5
    assert "sg13_lv" not in copy.read_text()
    by_name = {device[0]: device for device in devices}
    assert by_name["MN1"][1:5] == ["x", "D", "VSS", "VSS"]
    assert by_name["MP1"][5] == "pmos"


@pytest.mark.parametrize("case, cell, message", [
    ("garbled_dff_1.cdl", "garbled_dff_1", "too few fields"),
    ("wrong_model_dff_1.cdl", "wrong_model_dff_1", "sg13_hv_nmos"),
    ("garbled_dff_1.cdl", "other_dff_1", "no .SUBCKT other_dff_1"),
])
def test_bad_schematic(case, cell, message):
    with pytest.raises(cdl.SchematicError, match=message):
        cdl.read(CASES / case, cell)


@pytest.mark.parametrize("size, metres", [("420.00n", 420e-9), ("1.48u", 1.48e-6), ("4.2e-7", 4.2e-7), (".13u", 0.13e-6)])
def test_sizes_are_read_in_metres(tmp_path, size, metres):
    case = tmp_path / "kn_fingers_1.cdl"
    case.write_text((CASES / "kn_fingers_1.cdl").read_text().replace("w=1.48u", f"w={size}"))
    assert cdl.read(case, "kn_fingers_1")["devices"][0]["sizes"]["w"] == pytest.approx(metres)


@pytest.mark.parametrize("size", ["1.2.3u", "1.48x", "u", "1e-u"])
def test_garbled_size_is_refused(tmp_path, size):
    case = tmp_path / "kn_fingers_1.cdl"
    case.write_text((CASES / "kn_fingers_1.cdl").read_text().replace("w=1.48u", f"w={size}"))
    with pytest.raises(cdl.SchematicError, match=f"cannot read size '{size}'"):
        cdl.read(case, "kn_fingers_1")


def test_missing_schematic():
    with pytest.raises(cdl.SchematicError, match="nokit_dff_1.cdl of nokit_dff_1: No such file"):
        cdl.read(ROOT / "cells/nokit_dff_1/nokit_dff_1.cdl", "nokit_dff_1")


def test_lclayout_copy_draws_every_finger_and_multiplier(tmp_path):
    schematic = cdl.read(CASES / "kn_fingers_1.cdl", "kn_fingers_1")
    copy = tmp_path / "kn_fingers_1.sp"
    layout.write_lclayout_netlist(schematic, "kn_fingers_1", copy, GATE_NM)
    devices = sorted(line.split() for line in copy.read_text().splitlines() if line.startswith("M"))
    assert devices == [
        ["MN0_1", "Y", "A", "VSS", "VSS", "nmos", "w=740n", "l=130.00n"],
        ["MN0_2", "Y", "A", "VSS", "VSS", "nmos", "w=740n", "l=130.00n"],
        ["MP0_1", "Y", "A", "VDD", "VDD", "pmos", "w=1120n", "l=130.00n"],
        ["MP0_2", "Y", "A", "VDD", "VDD", "pmos", "w=1120n", "l=130.00n"],
    ]


def test_fingers_off_the_size_grid_are_refused():
    schematic = cdl.read(CASES / "off_grid_fingers_1.cdl", "off_grid_fingers_1")
    with pytest.raises(layout.LayoutError, match="transistor MN0: w=1.0u in 3 fingers .* off the 5 nm grid"):
        layout.lclayout_devices(schematic["devices"][0], GATE_NM)


@pytest.mark.parametrize("key, value", [("m", "1.5"), ("ng", "0"), ("m", "two")])
def test_count_that_is_not_a_whole_number_is_refused(key, value):
    device = dict(cdl.read(CASES / "kn_fingers_1.cdl", "kn_fingers_1")["devices"][0])
    device["parameters"] = dict(device["parameters"], **{key: value})
    with pytest.raises(layout.LayoutError, match=f"transistor MN0: {key}={value} is not a whole number"):
        layout.lclayout_devices(device, GATE_NM)


def _first_device_with_length(folder, length):
    case = folder / "kn_fingers_1.cdl"
    case.write_text((CASES / "kn_fingers_1.cdl").read_text().replace("l=130.00n ng=2", f"l={length} ng=2"))
    return cdl.read(case, "kn_fingers_1")["devices"][0]


@pytest.mark.parametrize("length", ["135n", "0.125u", "500n"])
def test_gate_length_other_than_lclayouts_is_refused(tmp_path, length):
    device = _first_device_with_length(tmp_path, length)
    with pytest.raises(layout.LayoutError, match=f"transistor MN0: l={length}, but lclayout draws every gate 130 nm long"):
        layout.lclayout_devices(device, GATE_NM)


def test_gate_length_within_half_a_nanometre_is_drawn(tmp_path):
    assert len(layout.lclayout_devices(_first_device_with_length(tmp_path, "0.1304u"), GATE_NM)) == 2


def test_fingers_and_multipliers_are_drawn(kit_template):
    build = ROOT / "build/tests-layout/fingers"
    shutil.rmtree(build, ignore_errors=True)
    gds = layout.build("kn_fingers_1", "lclayout", build, CASES / "kn_fingers_1.cdl")
    drawn = kdb.Layout()
    drawn.read(str(gds))
    top = drawn.cell("kn_fingers_1")

    def region(name):
        return kdb.Region(top.begin_shapes_rec(drawn.layer(*kit_template.layer(name)))).merged()

    nwell = region("NWell.drawing")
    gates = region("GatPoly.drawing") & region("Activ.drawing")
    widths = sorted(("p" if not gate.interacting(nwell).is_empty() else "n", gate.bbox().height())
                    for gate in (kdb.Region(polygon) for polygon in gates.each()))
    assert widths == [("n", 740), ("n", 740), ("p", 1120), ("p", 1120)]


def _path_with(folder):
    return f"{folder}:{os.environ['PATH']}"


def test_missing_setarch_is_a_layout_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(layout.LayoutError, match="setarch \\(util-linux\\) is not on PATH"):
        layout.run_lclayout("kn_tspc_dff_1", DFF, tmp_path)


def test_refused_personality_is_a_layout_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _path_with(CASES / "refusing_setarch"))
    netlist = tmp_path / "kn_tspc_dff_1.sp"
    layout.write_lclayout_netlist(cdl.read(DFF, "kn_tspc_dff_1"), "kn_tspc_dff_1", netlist, GATE_NM)
    with pytest.raises(layout.LayoutError, match="setarch could not switch address randomisation off "
                                                 "for lclayout \\(setarch: failed to set personality to"):
        layout.run_lclayout("kn_tspc_dff_1", netlist, tmp_path)


def _make(target, cell, build, *extra, cwd=ROOT):
    return subprocess.run(["make", "--no-print-directory", target, f"CELLS={cell}", f"BUILD={build}", *extra],
                          cwd=cwd, capture_output=True, text=True)


def _stale(build, cell):
    """Put a GDS and a LEF of an earlier build in place."""
    for path in (build / "gds" / f"{cell}.gds", build / "lef" / f"{cell}.lef"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale")


def test_make_cells_without_schematic():
    build = ROOT / "build/tests-layout/missing"
    shutil.rmtree(build, ignore_errors=True)
    _stale(build, "nokit_dff_1")
    result = _make("cells", "nokit_dff_1", build)
    assert result.returncode != 0
    assert "layout: cannot read schematic " in result.stderr
    assert "cells/nokit_dff_1/nokit_dff_1.cdl of nokit_dff_1: No such file or directory" in result.stderr
    assert not (build / "gds/nokit_dff_1.gds").exists()
    assert not (build / "lef/nokit_dff_1.lef").exists()


def test_garbled_schematic_fails_the_build():
    build = ROOT / "build/tests-layout/garbled"
    shutil.rmtree(build, ignore_errors=True)
    _stale(build, "garbled_dff_1")
    result = subprocess.run([sys.executable, "-m", "knitshift.layout", "--cell", "garbled_dff_1", "--tool", "lclayout",
                             "--schematic", str(CASES / "garbled_dff_1.cdl"), "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "layout: " in result.stderr and "garbled_dff_1.cdl:4: transistor line has too few fields" in result.stderr
    assert not (build / "gds/garbled_dff_1.gds").exists()


def test_unknown_tool_fails():
    build = ROOT / "build/tests-layout/tool"
    shutil.rmtree(build, ignore_errors=True)
    _stale(build, "kn_tspc_dff_1")
    with pytest.raises(layout.LayoutError, match="layout tool nokit_tool is not available for kn_tspc_dff_1"):
        layout.build("kn_tspc_dff_1", "nokit_tool", build)
    assert not (build / "gds/kn_tspc_dff_1.gds").exists()


def test_build_folder_outside_build(tmp_path):
    with pytest.raises(layout.LayoutError, match="generators write under .* only"):
        layout.build("kn_tspc_dff_1", "lclayout", tmp_path)


# Placement search

def _netlist(folder, cell="kn_tspc_dff_1", schematic_path=DFF):
    netlist = folder / f"{cell}.sp"
    layout.write_lclayout_netlist(cdl.read(schematic_path, cell), cell, netlist, GATE_NM)
    return netlist


def _ranked_in_a_process(netlist, cell, seed):
    code = ("import json, sys\nfrom knitshift import layout\n"
            "print(json.dumps(layout.ranked_placements(sys.argv[1], sys.argv[2])))")
    result = subprocess.run([sys.executable, "-c", code, str(netlist), cell], cwd=ROOT,
                            env=dict(os.environ, PYTHONHASHSEED=str(seed)), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_placement_order_does_not_follow_hashing(tmp_path):
    # kn_tspc_dff_2's fingers draw alike under either name
    netlist = _netlist(tmp_path, "kn_tspc_dff_2", ROOT / "cells/kn_tspc_dff_2/kn_tspc_dff_2.cdl")
    first, second = (_ranked_in_a_process(netlist, "kn_tspc_dff_2", seed) for seed in (1, 2))
    assert first == second
    assert len(first) == 96 * 96 // 4


def test_first_placement_is_lclayouts_own(tmp_path):
    # as lclayout placed kn_tspc_dff_1 when left to itself
    placement = layout.ranked_placements(_netlist(tmp_path), "kn_tspc_dff_1")[0]
    assert placement["transistor_locations"] == {
        "P5": [0, 1], "P4": [1, 1], "P3": [3, 1], "P1": [4, 1], "P2": [5, 1],
        "N6": [0, 0], "N5": [1, 0], "N4": [2, 0], "N1": [4, 0], "N3": [5, 0], "N2": [6, 0]}
    assert placement["transistor_nets"]["P3"] == ["Y", "CLK", "VDD"]


def test_fingers_give_each_drawing_once(tmp_path):
    netlist = _netlist(tmp_path, "kn_tspc_dff_2", ROOT / "cells/kn_tspc_dff_2/kn_tspc_dff_2.cdl")
    ranked = layout.ranked_placements(netlist, "kn_tspc_dff_2")
    transistors = layout._transistors(netlist, "kn_tspc_dff_2")
    drawn = [layout._drawn(placement, transistors) for placement in ranked]
    assert len(set(drawn)) == len(drawn) == 96 * 96 // 4


@pytest.mark.parametrize("limit, passes", [(576, True), (575, False)])
def test_pair_limit(tmp_path, monkeypatch, limit, passes):
    monkeypatch.setattr(layout, "PLACEMENT_PAIR_LIMIT", limit)
    netlist = _netlist(tmp_path)
    if passes:
        assert len(layout.ranked_placements(netlist, "kn_tspc_dff_1")) == 576
    else:
        with pytest.raises(layout.LayoutError, match="would rank 576 pairs of rows, more than 575"):
            layout.ranked_placements(netlist, "kn_tspc_dff_1")


PLACEMENT = ROOT / "cells/kn_tspc_dff_2/place.json"


def _garble(text, change):
    placement = json.loads(text)
    change(placement)
    return json.dumps(placement)


@pytest.mark.parametrize("change, message", [
    (lambda text: "{", "not a placement file"),
    (lambda text: _garble(text, lambda data: data.pop("transistor_nets")), "not a placement file"),
    (lambda text: _garble(text, lambda data: data.update(cell_name="kn_tspc_dff_1")),
     "placement of kn_tspc_dff_1, not of kn_tspc_dff_2"),
    (lambda text: _garble(text, lambda data: data["transistor_locations"].pop("N1")), "are not the cell's"),
    (lambda text: _garble(text, lambda data: data["transistor_locations"].update(
        N2=data["transistor_locations"]["N1"])), "N2 and N1 both at|N1 and N2 both at"),
    (lambda text: _garble(text, lambda data: data["transistor_locations"].update(P1=[9, 0])),
     "P1 at \\[9, 0\\], not in a column of row 1"),
    (lambda text: _garble(text, lambda data: data["transistor_locations"].update(N1=[5.0, 0])),
     "N1 at \\[5.0, 0\\], not in a column of row 0"),
    (lambda text: _garble(text, lambda data: data["transistor_nets"].update(N1=["X", "CLK", "VSS"])),
     "N1 has nets \\['X', 'CLK', 'VSS'\\], not those of the schematic"),
])
def test_garbled_placement_is_refused(tmp_path, change, message):
    netlist = _netlist(tmp_path, "kn_tspc_dff_2", ROOT / "cells/kn_tspc_dff_2/kn_tspc_dff_2.cdl")
    transistors = layout._transistors(netlist, "kn_tspc_dff_2")
    assert layout.read_placement(PLACEMENT, "kn_tspc_dff_2", transistors)["cell_name"] == "kn_tspc_dff_2"
    garbled = tmp_path / "place.json"
    garbled.write_text(change(PLACEMENT.read_text()))
    with pytest.raises(layout.LayoutError, match=message):
        layout.read_placement(garbled, "kn_tspc_dff_2", transistors)


def test_missing_placement_file(tmp_path):
    with pytest.raises(layout.LayoutError, match="cannot read placement .*nokit.json: No such file"):
        layout.read_placement(tmp_path / "nokit.json", "kn_tspc_dff_1", {})


class FakeTool:
    """lclayout and the post-pass, passing only the attempts named, with a record of each placement tried."""

    def __init__(self, monkeypatch, passing=(), written_back=None, error=None):
        self.placements = []
        self.route_iterations = []
        self.passing = passing
        self.written_back = written_back
        self.error = error
        monkeypatch.setattr(layout, "run_lclayout", self.run)
        monkeypatch.setattr(layout, "post_pass", self.post_pass)

    def run(self, cell, netlist, work, placement, route_iterations=None):
        self.placements.append(json.loads(placement.read_text()) if placement.is_file() else None)
        self.route_iterations.append(route_iterations)
        if self.error:
            raise self.error
        if len(self.placements) == 1 and self.written_back:
            placement.write_text(json.dumps(self.written_back))
        return work / "raw.gds"

    def post_pass(self, raw, cell, schematic, template, tool, out_gds, tap_implants=()):
        attempt = len(self.placements) - 1
        if attempt not in self.passing:
            raise layout.PlacementError(f"attempt {attempt}")
        Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
        Path(out_gds).write_text("gds")
        return out_gds


SEARCH_BUILD = ROOT / "build/tests-layout/search"


def _dff_1_ranking(tmp_path):
    return layout.ranked_placements(_netlist(tmp_path), "kn_tspc_dff_1")


@pytest.mark.parametrize("limit", [1, 3, layout.PLACEMENT_SEARCH_LIMIT])
def test_search_stops_at_its_count(tmp_path, monkeypatch, limit):
    monkeypatch.setattr(layout, "PLACEMENT_SEARCH_LIMIT", limit)
    tool = FakeTool(monkeypatch)
    with pytest.raises(layout.PlacementError, match=f"lclayout's own placement failed \\(attempt 0\\), and so did "
                                                    f"the next {limit} placements of the search, the last with: "
                                                    f"attempt {limit}$"):
        layout.build("kn_tspc_dff_1", "lclayout", SEARCH_BUILD)
    assert tool.placements[0] is None
    assert tool.placements[1:] == _dff_1_ranking(tmp_path)[:limit]
    assert tool.route_iterations == [None] + [layout.SEARCH_ROUTE_ITERATIONS] * limit
    assert not (SEARCH_BUILD / "gds/kn_tspc_dff_1.gds").exists()


def test_search_keeps_the_first_that_passes(tmp_path, monkeypatch, capsys):
    tool = FakeTool(monkeypatch, passing=(3, 4))
    out = layout.build("kn_tspc_dff_1", "lclayout", SEARCH_BUILD)
    assert out.read_text() == "gds"
    assert len(tool.placements) == 4
    ranked = _dff_1_ranking(tmp_path)
    assert json.loads((SEARCH_BUILD / "layout/kn_tspc_dff_1/place.json").read_text()) == ranked[2]
    assert "kn_tspc_dff_1: lclayout's own placement failed (attempt 0); placement 3 of the search passes" \
           in capsys.readouterr().out


def test_search_skips_the_placement_lclayout_wrote_back(tmp_path, monkeypatch):
    ranked = _dff_1_ranking(tmp_path)
    tool = FakeTool(monkeypatch, passing=(2,), written_back=ranked[0])
    layout.build("kn_tspc_dff_1", "lclayout", SEARCH_BUILD)
    assert tool.placements[1:] == ranked[1:3]


def test_own_placement_that_passes_needs_no_search(monkeypatch):
    tool = FakeTool(monkeypatch, passing=(0,))
    monkeypatch.setattr(layout, "ranked_placements", None)
    layout.build("kn_tspc_dff_2", "lclayout", SEARCH_BUILD)
    assert tool.placements == [json.loads(PLACEMENT.read_text())]


def test_own_placement_that_fails_stops_the_build(monkeypatch):
    tool = FakeTool(monkeypatch, passing=(1,))
    monkeypatch.setattr(layout, "ranked_placements", None)
    with pytest.raises(layout.PlacementError, match="the placement in cells/kn_tspc_dff_2/place.json fails: attempt 0"):
        layout.build("kn_tspc_dff_2", "lclayout", SEARCH_BUILD)
    assert len(tool.placements) == 1


def test_tool_error_is_not_searched_past(monkeypatch):
    tool = FakeTool(monkeypatch, error=layout.LayoutError("setarch (util-linux) is not on PATH"))
    with pytest.raises(layout.LayoutError, match="setarch"):
        layout.build("kn_tspc_dff_1", "lclayout", SEARCH_BUILD)
    assert len(tool.placements) == 1


def test_garbled_own_placement_fails_before_lclayout(monkeypatch, tmp_path):
    cells = tmp_path / "cells/kn_tspc_dff_2"
    cells.mkdir(parents=True)
    (cells / "place.json").write_text(PLACEMENT.read_text().replace('"cell_name": "kn_tspc_dff_2"',
                                                                    '"cell_name": "kn_tspc_dff_1"'))
    monkeypatch.setattr(layout, "ROOT", tmp_path)
    tool = FakeTool(monkeypatch, passing=(0,))
    with pytest.raises(layout.LayoutError, match="placement of kn_tspc_dff_1, not of kn_tspc_dff_2"):
        layout.build("kn_tspc_dff_2", "lclayout", SEARCH_BUILD, ROOT / "cells/kn_tspc_dff_2/kn_tspc_dff_2.cdl")
    assert tool.placements == []


def test_resized_cell_is_built_clean():
    """A re-sized kn_tspc_dff_1 on which lclayout's own placement fails, through make cells in a project copy."""
    copy = ROOT / "build/tests-layout/resized"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    (copy / "cells/kn_resized_dff_1").mkdir()
    shutil.copy(CASES / "kn_resized_dff_1.cdl", copy / "cells/kn_resized_dff_1")
    result = _make("cells", "kn_resized_dff_1", "build", f"PYTHON={sys.executable}",
                   "TOOL_kn_resized_dff_1=lclayout", cwd=copy)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "kn_resized_dff_1: lclayout's own placement failed (kn_resized_dff_1: pin D covers no Metal1 access point" \
           in result.stdout
    assert "of the search passes" in result.stdout
