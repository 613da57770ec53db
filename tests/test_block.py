import shutil
import sys
import xml.etree.ElementTree as ElementTree

import pytest
from cocotb_tools.runner import get_runner

from conftest import fresh_folder, verilog_models
from knitshift.views import BUILD

ROOT = BUILD.parent
BLOCK = ROOT / "block"
RTL = BLOCK / "kn_link_blk.v"
ROUTED = BUILD / "block/results/ihp-sg13g2/kn_link_blk/base/6_final.v"
TOP = "kn_link_blk"
COCOTB_MODULE = "test_kn_link_blk"
COCOTB_TESTS = ["link", "loop_delay_below_one_period", "loop_delay_past_one_period"]
COCOTB_SEED = 1

# cocotb imports its test module by name, in the simulator and here
sys.path.insert(0, str(BLOCK))
import test_kn_link_blk as link_test  # noqa: E402


class BlockSimError(Exception):
    pass


def sources(netlist):
    try:
        return [*verilog_models(), netlist]
    except FileNotFoundError as error:
        raise BlockSimError(str(error)) from None


def read_results(path, expected):
    """Check that cocotb's results file lists exactly the expected tests and that each passed."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise BlockSimError(f"cannot read cocotb's results {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise BlockSimError(f"cannot parse cocotb's results {path}: {error}") from None

    cases = root.findall(".//testcase")
    names = [case.get("name") for case in cases]
    if sorted(names) != sorted(expected):
        raise BlockSimError(f"cocotb's results {path} list the tests {names}, not {expected}")
    problems = []
    for case in cases:
        for outcome in ("failure", "error", "skipped"):
            for item in case.findall(outcome):
                problems.append(f"{case.get('name')}: {outcome}: {item.get('message') or item.text or ''}".strip())
    if problems:
        raise BlockSimError(f"cocotb's results {path}: " + "; ".join(problems))


def simulate(netlist, folder):
    """Run the cocotb test of the block on netlist, with the output in folder."""
    if not netlist.is_file():
        raise BlockSimError(f"no netlist at {netlist}")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    results = folder / "results.xml"

    # The cocotb runner exits instead of raising when a tool is missing or a test fails
    try:
        runner = get_runner("icarus")
        runner.build(sources=sources(netlist), hdl_toplevel=TOP, build_dir=folder, build_args=["-gspecify"],
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except (OSError, RuntimeError, SystemExit) as error:
        raise BlockSimError(f"cannot compile {netlist} ({error}); see {folder / 'build.log'}") from None
    try:
        runner.test(test_module=COCOTB_MODULE, hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                    results_xml=str(results), seed=COCOTB_SEED, log_file=folder / "sim.log")
        ended = None
    except (OSError, RuntimeError, SystemExit) as error:
        ended = error

    read_results(results, COCOTB_TESTS)
    if ended is not None:
        raise BlockSimError(f"the simulation of {netlist} ended with {ended!r}; see {folder / 'sim.log'}")


# Loop test

def test_rtl():
    simulate(RTL, BUILD / "block/sim_rtl")


def test_routed():
    simulate(ROUTED, BUILD / "block/sim_routed")


# Runs that cannot happen

@pytest.fixture
def folder(request):
    return fresh_folder(request, "tests-block")


def test_missing_netlist(folder):
    with pytest.raises(BlockSimError, match="no netlist at"):
        simulate(folder / "6_final.v", folder / "sim")


def test_compile_error(folder):
    netlist = folder / "6_final.v"
    netlist.write_text(RTL.read_text() + "\nmodule kn_unfinished (A;\n")
    with pytest.raises(BlockSimError, match="cannot compile"):
        simulate(netlist, folder / "sim")


def test_missing_simulator(folder, monkeypatch):
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(BlockSimError, match="iverilog executable not found"):
        simulate(RTL, folder / "sim")


# Results file

def results_file(folder, cases):
    path = folder / "results.xml"
    path.write_text('<testsuites name="results"><testsuite name="all" package="all">'
                    + "".join(cases) + "</testsuite></testsuites>")
    return path


PASSED = '<testcase name="link" classname="test_kn_link_blk" time="1.0" sim_time_ns="2500.0"/>'


def test_results_passed(folder):
    read_results(results_file(folder, [PASSED]), ["link"])


@pytest.mark.parametrize("cases, message", [
    (['<testcase name="link" classname="test_kn_link_blk"><failure message="ERR read 1"/></testcase>'],
     "link: failure: ERR read 1"),
    (['<testcase name="link" classname="test_kn_link_blk"><error message="crashed"/></testcase>'],
     "link: error: crashed"),
    (['<testcase name="link" classname="test_kn_link_blk"><skipped/></testcase>'], "link: skipped"),
    ([], r"list the tests \[\], not \['link'\]"),
    ([PASSED, PASSED], r"list the tests \['link', 'link'\]"),
    ([PASSED.replace("link", "other")], r"list the tests \['other'\]"),
])
def test_results_refused(folder, cases, message):
    with pytest.raises(BlockSimError, match=message):
        read_results(results_file(folder, cases), ["link"])


def test_results_missing(folder):
    with pytest.raises(BlockSimError, match="cannot read cocotb's results"):
        read_results(folder / "results.xml", ["link"])


def test_results_garbled(folder):
    path = results_file(folder, [PASSED])
    path.write_text(path.read_text()[:-20])
    with pytest.raises(BlockSimError, match="cannot parse cocotb's results"):
        read_results(path, ["link"])


# Clock period from the SDC

def test_clock_period():
    lines = [line.split() for line in link_test.SDC.read_text().splitlines() if line.startswith("set clk_period ")]
    assert len(lines) == 1
    assert link_test.clock_period_ps() == round(float(lines[0][2]) * 1000)


def sdc_with(folder, lines):
    path = folder / "constraint.sdc"
    path.write_text("current_design kn_link_blk\n" + "".join(line + "\n" for line in lines)
                    + "create_clock -name CLK -period $clk_period [get_ports CLK]\n")
    return path


@pytest.mark.parametrize("line, period", [
    ("set clk_period 2.5", 2500),
    ("  set clk_period 3  ", 3000),
    ("set clk_period 2.504", 2504),
    ("set clk_period 0.004", 4),
])
def test_clock_period_read(folder, line, period):
    assert link_test.clock_period_ps(sdc_with(folder, ["# set clk_period 9", line])) == period


@pytest.mark.parametrize("lines, message", [
    ([], "0 lines that set clk_period"),
    (["set clk_period 2.5", "set clk_period 2.5"], "2 lines that set clk_period"),
    (["set clk_period"], "cannot read a period"),
    (["set clk_period 2.5ns"], "cannot read a period"),
    (["set clk_period -2.5"], "cannot read a period"),
    (["set clk_period [expr 2.5]"], "cannot read a period"),
    (["set clk_period 2.5 2.5"], "cannot read a period"),
    (["set clk_period 2,5"], "cannot read a period"),
    (["set clk_period 2.501"], "not a positive multiple of 4 ps"),
    (["set clk_period 0.002"], "not a positive multiple of 4 ps"),
    (["set clk_period 0"], "not a positive multiple of 4 ps"),
])
def test_clock_period_refused(folder, lines, message):
    with pytest.raises(link_test.SdcError, match=message):
        link_test.clock_period_ps(sdc_with(folder, lines))


def test_clock_period_missing_file(folder):
    with pytest.raises(link_test.SdcError, match="cannot read"):
        link_test.clock_period_ps(folder / "constraint.sdc")
