import hashlib
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ("lef", "liberty", "verilog")


def _snapshot():
    files = {}
    for folder in COMMITTED:
        for path in sorted((ROOT / folder).rglob("*")) if (ROOT / folder).is_dir() else []:
            if path.is_file():
                files[str(path.relative_to(ROOT))] = (hashlib.sha256(path.read_bytes()).hexdigest(), path.stat().st_mtime_ns)
    return files


def test_make_cells_writes_only_under_build_and_repeats():
    # lclayout's routing follows the hash seed and the address layout; the build pins both,
    # so a build in another folder gives the committed LEF byte for byte.
    build = ROOT / "build/tests-generators"
    shutil.rmtree(build, ignore_errors=True)
    before = _snapshot()
    result = subprocess.run(["make", "--no-print-directory", "cells-build", "CELLS=kn_tspc_dff_1", f"BUILD={build}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (build / "gds/kn_tspc_dff_1.gds").is_file()
    assert (build / "lef/kn_tspc_dff_1.lef").is_file()
    assert _snapshot() == before
    assert (build / "lef/kn_tspc_dff_1.lef").read_bytes() == (ROOT / "lef/kn_tspc_dff_1.lef").read_bytes()


def test_lef_writer_refuses_a_folder_outside_build(tmp_path):
    # A copy of lef/ stands in for the committed folder, so that a regression cannot overwrite it.
    committed = tmp_path / "lef"
    shutil.copytree(ROOT / "lef", committed)
    before = (committed / "kn_tspc_dff_1.lef").read_bytes()
    result = subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "knitshift.views", "lef", "--cell", "kn_tspc_dff_1",
                             "--gds", "build/gds/kn_tspc_dff_1.gds", "--schematic", "cells/kn_tspc_dff_1/kn_tspc_dff_1.cdl",
                             "--out", str(committed / "kn_tspc_dff_1.lef")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"views: {committed / 'kn_tspc_dff_1.lef'}: generators write under {ROOT / 'build'} only" in result.stderr
    assert (committed / "kn_tspc_dff_1.lef").read_bytes() == before
