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


def _project_copy(name):
    """A copy of the project under build/, so that its sign-off logs leave the project's alone."""
    copy = ROOT / "build/tests-layout" / name
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    return copy


def test_make_cells_runs_drc_and_lvs():
    copy = _project_copy("cells-copy")
    result = _make("cells", "kn_tspc_dff_1", "build", f"PYTHON={sys.executable}", cwd=copy)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS  drc" in result.stdout and "PASS  lvs" in result.stdout
    assert result.stdout.rstrip().splitlines()[-1].startswith("SIGNOFF PARTIAL")


def test_make_cells_fails_on_a_drc_error():
    copy = _project_copy("drc-copy")
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/metal1_area_fix_skipped.patch")],
                           cwd=copy, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    result = _make("cells", "kn_tspc_dff_1", "build", f"PYTHON={sys.executable}", cwd=copy)
    assert result.returncode != 0
    assert "FAIL  drc" in result.stdout and "M1.d" in result.stdout
    assert "PASS  lvs" in result.stdout
    assert result.stdout.rstrip().splitlines()[-1].startswith("SIGNOFF FAIL")
