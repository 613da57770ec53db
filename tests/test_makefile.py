"""`make cells` runs signoff's DRC and LVS on every named cell and fails when any fails.

A stand-in signoff on PATH takes the place of the real one, and `-o cells-build`
leaves the layout build out, so that only the Makefile's own loop and exit status
are tested here. The kit's DRC on a planted Metal1 fault is the [[fault]] entry
metal1_area_fix_skipped of signoff/knitshift.toml.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests/cases/signoff_stand_in"
CELLS = "kn_tspc_dff_1 kn_nstspc_dff_1"


def make_cells(tmp_path, fails="", signoff=True):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    if signoff:
        shutil.copy(STAND_IN, bin_folder / "signoff")
    log = tmp_path / "signoff.log"
    make = shutil.which("make")
    environment = {"PATH": f"{bin_folder}:/usr/bin:/bin", "STAND_IN_LOG": str(log), "STAND_IN_FAILS": fails,
                   "HOME": str(tmp_path)}
    result = subprocess.run([make, "--no-print-directory", "-o", "cells-build", "cells", f"CELLS={CELLS}",
                             "BUILD=build/tests-makefile"], cwd=ROOT, env=environment, capture_output=True, text=True)
    calls = log.read_text().splitlines() if log.is_file() else []
    return result, calls


def test_every_cell_is_checked(tmp_path):
    result, calls = make_cells(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert calls == [f"run signoff/cell.toml --only drc,lvs -D cell={cell} -D build=build/tests-makefile"
                     for cell in CELLS.split()]


@pytest.mark.parametrize("failing", CELLS.split())
def test_a_failing_cell_fails_make(tmp_path, failing):
    result, calls = make_cells(tmp_path, fails=failing)
    assert result.returncode != 0
    assert len(calls) == 2


def test_missing_signoff_fails_make(tmp_path):
    result, calls = make_cells(tmp_path, signoff=False)
    assert result.returncode != 0
    assert calls == []
