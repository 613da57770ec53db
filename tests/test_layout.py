import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from knitshift import layout
from knitshift import schematic as cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DFF = ROOT / "cells/kn_tspc_dff_1/kn_tspc_dff_1.cdl"


def test_schematic_of_the_dff():
    schematic = cdl.read(DFF, "kn_tspc_dff_1")
    assert schematic["ports"] == ["D", "CLK", "Q", "VDD", "VSS"]
    assert schematic["directions"] == {"D": "I", "CLK": "I", "Q": "O", "VDD": "B", "VSS": "B"}
    assert len(schematic["devices"]) == 11


def test_lclayout_netlist_copy(tmp_path):
    schematic = cdl.read(DFF, "kn_tspc_dff_1")
    copy = tmp_path / "kn_tspc_dff_1.sp"
    layout.write_lclayout_netlist(schematic, "kn_tspc_dff_1", copy)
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


def test_missing_schematic():
    with pytest.raises(cdl.SchematicError, match="nokit_dff_1.cdl of nokit_dff_1: No such file"):
        cdl.read(ROOT / "cells/nokit_dff_1/nokit_dff_1.cdl", "nokit_dff_1")


def _make_cells(cell, build, *extra):
    return subprocess.run(["make", "--no-print-directory", "cells", f"CELLS={cell}", f"BUILD={build}", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def _empty(folder):
    return not folder.exists() or not any(folder.iterdir())


def test_make_cells_without_schematic():
    build = ROOT / "build/tests-layout/missing"
    shutil.rmtree(build, ignore_errors=True)
    result = _make_cells("nokit_dff_1", build)
    assert result.returncode != 0
    assert "cells/nokit_dff_1/nokit_dff_1.cdl of nokit_dff_1: No such file or directory" in result.stderr
    assert _empty(build / "gds")


def test_garbled_schematic_fails_the_build():
    build = ROOT / "build/tests-layout/garbled"
    shutil.rmtree(build, ignore_errors=True)
    result = subprocess.run([sys.executable, "-m", "knitshift.layout", "--cell", "garbled_dff_1", "--tool", "lclayout",
                             "--schematic", str(CASES / "garbled_dff_1.cdl"), "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled_dff_1.cdl:4: transistor line has too few fields" in result.stderr
    assert _empty(build / "gds")


def test_unknown_tool_fails():
    build = ROOT / "build/tests-layout/tool"
    with pytest.raises(layout.LayoutError, match="layout tool nokit_tool is not available"):
        layout.build("kn_tspc_dff_1", "nokit_tool", build)
    assert not (build / "gds/kn_tspc_dff_1.gds").exists()


def test_build_folder_outside_build(tmp_path):
    with pytest.raises(layout.LayoutError, match="generators write under .* only"):
        layout.build("kn_tspc_dff_1", "lclayout", tmp_path)
