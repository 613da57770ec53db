import os
import subprocess

import pytest

from conftest import fresh_folder
from knitshift.views import BUILD

ROOT = BUILD.parent


def run_synthesis(request, *settings):
    """Run the flow's synthesis of the block into a fresh folder, with settings after the usual ones."""
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME must name OpenROAD-flow-scripts"
    work = fresh_folder(request, "tests-block-flow")
    result = subprocess.run(
        ["make", "-f", f"{flow}/Makefile", f"DESIGN_CONFIG={ROOT / 'block/config.mk'}", f"KNITSHIFT_ROOT={ROOT}",
         f"KNITSHIFT_GDS={BUILD / 'gds'}", f"WORK_HOME={work}", "NUM_CORES=1",
         *(setting.format(work=work) for setting in settings), "synth"],
        capture_output=True, text=True, cwd=ROOT)
    return work, result.returncode, result.stdout + result.stderr


def test_synthesis_without_our_liberty_fails(request):
    """No Verilog model of ours is a flow source, so synthesis needs our Liberty (design review R30)."""
    _, code, output = run_synthesis(request, "ADDITIONAL_TYP_LIBS=", "ADDITIONAL_SLOW_LIBS=", "ADDITIONAL_FAST_LIBS=")
    assert code != 0
    assert "Module `\\kn_" in output
    assert "is not part of the design" in output


def test_flow_without_our_gds_stops(request):
    work, code, output = run_synthesis(request, "KNITSHIFT_GDS={work}")
    assert code != 0
    assert f'no knitshift GDS in KNITSHIFT_GDS "{work}"' in output


# Hooks of the flow, on the placed block that make block leaves

PLACED = BUILD / "block/results/ihp-sg13g2/kn_link_blk/base/3_place.odb"


def run_hooks(request, steps):
    """Run OpenROAD on the placed block with the given Tcl steps, and return its exit code and output."""
    assert PLACED.is_file(), f"no placed block at {PLACED}; run make block first"
    folder = fresh_folder(request, "tests-block-flow")
    script = folder / "hooks.tcl"
    script.write_text(f"read_db {PLACED}\n" + "\n".join(steps) + "\n")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            cwd=folder, env={**os.environ, "KNITSHIFT_ROOT": str(ROOT)})
    return result.returncode, result.stdout + result.stderr


def instance(name):
    return f"[[ord::get_db_block] findInst {name}]"


@pytest.mark.parametrize("change, message", [
    ("{ser_even_first} swapMaster [[ord::get_db] findMaster kn_tspc_dff_1]",
     "post_cts.tcl: clock tree synthesis changed ser_even_first from kn_nstspc_dff_1 to kn_tspc_dff_1"),
    ("odb::dbInst_destroy {rx_word_3}", "post_cts.tcl: clock tree synthesis removed rx_word_3"),
])
def test_post_cts_stops_on_a_changed_cell(request, change, message):
    code, output = run_hooks(request, [
        f"source {ROOT / 'block/cts_release.tcl'}",
        change.format(ser_even_first=instance("ser_even_first"), rx_word_3=instance("rx_word_3")),
        f"source {ROOT / 'block/post_cts.tcl'}",
    ])
    assert code != 0
    assert message in output


def test_release_and_mark_again(request):
    code, output = run_hooks(request, [
        f"source {ROOT / 'block/cts_release.tcl'}",
        f"puts \"released [{instance('divider')} isDoNotTouch]\"",
        f"source {ROOT / 'block/dont_touch.tcl'}",
        f"puts \"marked [{instance('divider')} isDoNotTouch] [{instance('ser_out_mux')} isDoNotTouch]\"",
    ])
    assert code == 0, output
    assert "released 0" in output
    assert "dont_touch.tcl: 36 knitshift instances marked dont_touch" in output
    assert "marked 1 0" in output


def test_dont_touch_stops_without_knitshift_cells(request):
    code, output = run_hooks(request, [
        "foreach inst [[ord::get_db_block] getInsts] {",
        "  if { [string match kn_* [[$inst getMaster] getName]] } { $inst setDoNotTouch 0; odb::dbInst_destroy $inst } }",
        f"source {ROOT / 'block/dont_touch.tcl'}",
    ])
    assert code != 0
    assert "dont_touch.tcl: the netlist holds no knitshift instance" in output
