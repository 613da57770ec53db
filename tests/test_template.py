import os
import re
import shutil
import subprocess
import sys

import pytest

from knitshift import template as cell_template
from knitshift.template import KitError


def run_template(*arguments, pdk_root=None):
    environment = dict(os.environ)
    if pdk_root:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, "-m", "knitshift.template", *arguments],
                          capture_output=True, text=True, env=environment)


def test_values_from_kit(kit_template):
    assert (kit_template.site_name, kit_template.site_width, kit_template.site_height) == ("CoreSite", 0.48, 3.78)
    assert kit_template.rail_width == 0.44
    assert kit_template.gate_pitch == 0.51
    assert kit_template.pin_tracks == [2, 3, 4, 5, 6, 7]
    assert kit_template.layer("Activ.drawing") == (1, 0)
    assert kit_template.layer("Metal1.drawing") == (8, 0)


@pytest.fixture
def kit_copy(tmp_path):
    """The kit files the template reads, copied to the same relative paths."""
    source = cell_template.kit_root()
    copy = tmp_path / cell_template.DEFAULT_KIT
    for path in cell_template.kit_files(source).values():
        target = copy / path.relative_to(source)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
    return copy


def test_kit_copy_loads(kit_copy):
    assert cell_template.load(root=kit_copy).site_width == 0.48


def spoil_lef(kit_copy, how):
    lef = cell_template.kit_files(kit_copy)["stdcell_lef"]
    text = lef.read_bytes()
    cut = text.index(b"SIZE")
    if how == "missing":
        lef.unlink()
    elif how == "truncated":
        lef.write_bytes(text[:cut])
    else:
        lef.write_bytes(text[:cut] + b"SIZE \xff\x00 BY 3.78 ;" + text[text.index(b";", cut) + 1:])
    return lef


@pytest.mark.parametrize("how, message", [
    ("missing", "cannot read"),
    ("truncated", "no SITE CoreSite"),
    ("binary", None),
])
def test_bad_stdcell_lef(kit_copy, how, message):
    lef = spoil_lef(kit_copy, how)
    with pytest.raises(KitError, match=message) as error:
        cell_template.load(root=kit_copy)
    assert str(lef) in str(error.value)


@pytest.mark.parametrize("how", ["missing", "truncated", "binary"])
def test_bad_stdcell_lef_command(kit_copy, how):
    spoil_lef(kit_copy, how)
    result = run_template(pdk_root=kit_copy.parent)
    assert result.returncode != 0
    assert "sg13g2_stdcell.lef" in result.stderr


def test_unknown_kit():
    with pytest.raises(KitError, match="kit nokit not found"):
        cell_template.load("nokit")
    result = run_template("--kit", "nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr


# One box a pin: on the limiting track or just past it, for a cell of four sites
@pytest.mark.parametrize("box, accessible", [
    ((0.38, 0.3, 0.58, 0.84), True),      # reaches j = 2
    ((0.38, 0.3, 0.58, 0.835), False),    # only j = 1
    ((0.38, 2.94, 0.58, 3.4), True),      # reaches j = 7
    ((0.38, 2.945, 0.58, 3.4), False),    # only j = 8
    ((0.0, 1.16, 0.48, 1.36), True),      # reaches i = 1
    ((0.0, 1.16, 0.475, 1.36), False),    # only i = 0
    ((1.44, 1.16, 1.92, 1.36), True),     # reaches i = 3
    ((1.445, 1.16, 1.92, 1.36), False),   # only i = 4
])
def test_pin_access(kit_template, box, accessible):
    assert kit_template.pin_is_accessible([box], 4) is accessible


# The kit's VSS rail of sg13g2_inv_1 and its stub, which is taller but narrower
RAIL = (0.0, -0.22, 1.44, 0.22)
STUB = (0.33, -0.22, 0.59, 1.21)


@pytest.mark.parametrize("rectangles", [[RAIL, STUB], [STUB, RAIL]])
def test_widest_rail(rectangles):
    assert cell_template.widest_rail(rectangles) == RAIL


@pytest.mark.parametrize("rectangles", [
    None,
    [],
    [RAIL, (0.0, -0.2, 1.44, 0.2)],
    [(0.0, -0.2, 1.44, 0.2), RAIL],
])
def test_widest_rail_refused(rectangles):
    with pytest.raises(KitError):
        cell_template.widest_rail(rectangles)


def inverter_vss_rectangles(kit_copy, change):
    lef = cell_template.kit_files(kit_copy)["stdcell_lef"]
    text = lef.read_text()
    start = text.index("MACRO sg13g2_inv_1\n")
    start = text.index("PIN VSS", start)
    end = text.index("END VSS", start)
    lef.write_text(text[:start] + change(text[start:end]) + text[end:])


def test_rail_width_with_rectangles_swapped(kit_copy):
    rail = "RECT 0 -0.22 1.44 0.22 ;"
    stub = "RECT 0.33 -0.22 0.59 1.21 ;"

    def swap(pin):
        assert pin.index(rail) < pin.index(stub)
        return pin.replace(rail, "@").replace(stub, rail).replace("@", stub)

    inverter_vss_rectangles(kit_copy, swap)
    assert cell_template.load(root=kit_copy).rail_width == 0.44


def test_rail_without_rectangles(kit_copy):
    inverter_vss_rectangles(kit_copy, lambda pin: re.sub(r"RECT [^;]*;", "", pin))
    with pytest.raises(KitError, match="PIN VSS of sg13g2_inv_1 has no RECT"):
        cell_template.load(root=kit_copy)
