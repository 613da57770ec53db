import importlib.util
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from knitshift import char, spice
from knitshift import template as cell_template
from knitshift.liberty_files import LibertyError, one_group, read_liberty, table, timings
from knitshift.views import BUILD

CASES = Path(__file__).parent / "cases"

# The sizing benches are a script, not a module of the package.
_sizing_spec = importlib.util.spec_from_file_location("sizing_run", BUILD.parent / "benches/sizing/run.py")
sizing = importlib.util.module_from_spec(_sizing_spec)
_sizing_spec.loader.exec_module(sizing)

TEST_CELL = "kn_test_1"

# Four sites wide, an L-shaped output pin, a VSS stub beside the rail and one via.
# One poly gate crosses an N and a P diffusion, contacted from A on its pad, and
# Y contacts both drains.
GOOD_CELL = {
    "cell": TEST_CELL,
    "boundary": (0, 0, 1.92, 3.78),
    "pins": {
        "VSS": [(0, -0.22, 1.92, 0.22)],
        "VDD": [(0, 3.56, 1.92, 4.0)],
        "A": [(0.38, 0.74, 0.58, 1.78)],
        "Y": [(1.34, 0.74, 1.54, 3.04), (1.0, 2.5, 1.54, 2.7)],
    },
    "labels": [("VSS", 0.96, 0), ("VDD", 0.96, 3.78), ("A", 0.48, 1.26), ("Y", 1.44, 2.1)],
    "metal1": [(0.9, 0, 1.1, 0.6), (0.8, 1.1, 1.1, 1.7)],
    "metal2": [(0.85, 1.5, 1.07, 1.7)],
    "via1": [(0.86, 1.51, 1.04, 1.69)],
    "activ": [(0.7, 0.4, 1.64, 0.98), (0.7, 2.2, 1.64, 3.2)],
    "gatpoly": [(1.14, 0.3, 1.27, 3.3), (0.36, 1.2, 1.27, 1.48)],
    "cont": [(0.4, 1.26, 0.56, 1.42), (1.36, 0.78, 1.52, 0.94), (1.36, 2.8, 1.52, 2.96)],
    "pin_only": [],
    "dbu": 0.001,
}


@pytest.fixture(scope="session")
def kit_template():
    return cell_template.load()


def _shape(item):
    if len(item) == 4:
        return kdb.DBox(*item)
    return kdb.DPolygon([kdb.DPoint(x, y) for x, y in item])


def write_cell_gds(path, template, **changes):
    """Write the good test cell, with the given entries of GOOD_CELL replaced."""
    cell = dict(GOOD_CELL, **changes)
    layout = kdb.Layout()
    layout.dbu = cell["dbu"]
    top = layout.create_cell(cell["cell"])

    def shapes(name):
        return top.shapes(layout.layer(*template.layer(name)))

    if cell["boundary"]:
        shapes("prBoundary.boundary").insert(_shape(cell["boundary"]))
    for boxes in cell["pins"].values():
        for box in boxes:
            shapes("Metal1.drawing").insert(_shape(box))
            shapes("Metal1.pin").insert(_shape(box))
    for box in cell["pin_only"]:
        shapes("Metal1.pin").insert(_shape(box))
    for name, x, y in cell["labels"]:
        shapes("Metal1.text").insert(kdb.DText(name, x, y))
    for key, layer in (("metal1", "Metal1.drawing"), ("metal2", "Metal2.drawing"), ("via1", "Via1.drawing"),
                       ("activ", "Activ.drawing"), ("gatpoly", "GatPoly.drawing"), ("cont", "Cont.drawing")):
        for item in cell[key]:
            shapes(layer).insert(_shape(item))
    layout.write(str(path))
    return path


@pytest.fixture
def make_cell(tmp_path, kit_template):
    """Write the test cell's GDS and schematic into tmp_path and return both paths."""

    def make(schematic=None, **changes):
        gds = write_cell_gds(tmp_path / f"{TEST_CELL}.gds", kit_template, **changes)
        cdl = tmp_path / f"{TEST_CELL}.cdl"
        text = (CASES / f"{TEST_CELL}.cdl").read_text()
        cdl.write_text(schematic(text) if schematic else text)
        return gds, cdl

    return make


def verilog_models():
    """Our generated Verilog models and the kit's cell models, read in place, for Icarus."""
    models = sorted((BUILD.parent / "verilog").glob("kn_*.v"))
    if not models:
        raise FileNotFoundError(f"no Verilog models of ours in {BUILD.parent / 'verilog'}")
    kit = cell_template.kit_root() / "libs.ref/sg13g2_stdcell/verilog"
    return [*models, kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]


def fresh_folder(request, group):
    """An empty folder build/GROUP/TEST for the running test."""
    folder = BUILD / group / re.sub(r"[^\w.-]+", "_", request.node.name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture
def build_folder(request):
    return fresh_folder(request, "tests-views")


# Constraint re-simulation

# Liberty must re-simulate within the greater of these.
ALLOWED_ABSOLUTE = 2 * char.PS
ALLOWED_RELATIVE = 0.05


def allowed(simulated):
    return max(ALLOWED_ABSOLUTE, ALLOWED_RELATIVE * abs(simulated))


def search_context(cell_name, corner, folder):
    """A knitshift.char context for searching constraints of a cell on the netlist of make lib."""
    folder.mkdir(parents=True, exist_ok=True)
    cell = char.read_cell(cell_name)
    cell["name"] = cell_name
    netlist = BUILD / "extracted" / f"{cell_name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make lib first")
    return {"cell": cell, "corner": spice.corner(corner), "netlist": netlist,
            "ports": char.subcircuit_ports(netlist, cell_name), "folder": folder,
            "loads": [load * char.PF for load in cell["loads_pf"]], "progress": lambda text: None, "searches": {}}


def constraint_lookup(cell_name, corner, timing_type, kind, root=BUILD.parent):
    """One constraint table of pin D in the committed Liberty of a cell and corner."""
    path = root / "liberty" / f"{cell_name}__{corner}.lib"
    pin = one_group(one_group(read_liberty(path, cell_name), "cell", cell_name), "pin", "D")
    found = timings(pin, timing_type)
    if len(found) != 1:
        raise LibertyError(f"{path}: pin D has {len(found)} {timing_type} groups, not one")
    return table(found[0], kind)
