import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import fresh_folder
from knitshift import spice


ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def build(request):
    return fresh_folder(request, "tests-runner")


# Measure values

def test_parse_reads_every_measure():
    text = "tq0                 =  1.250000e-09\ncount = 16\n"
    assert spice.parse(text, ["tq0", "count"], "bench.log") == {"tq0": 1.25e-09, "count": 16.0}


def test_parse_reads_a_value_before_targ_and_trig():
    text = "tq_1                =  1.250000e-09 targ=  2.000000e-09 trig=  7.500000e-10\n"
    assert spice.parse(text, ["tq_1"], "bench.log") == {"tq_1": 1.25e-09}


def test_parse_negative_exponent_value():
    assert spice.parse("tq0 = -1.5e-10\n", ["tq0"], "bench.log") == {"tq0": -1.5e-10}


def test_parse_reads_an_upper_case_name():
    assert spice.parse("TQ_1 = 2e-9\n", ["tq_1"], "bench.log") == {"tq_1": 2e-9}


def test_parse_ignores_values_it_does_not_expect():
    text = "tq_0 = 1e-9\nother = 5\nother = 6\n"
    assert spice.parse(text, ["tq_0"], "bench.log") == {"tq_0": 1e-9}


# A value with trailing letters does not read as a measure line at all.
@pytest.mark.parametrize("line", ["tq_1 = 1.2e-9x", "tq_1 = 1e-9abc", "tq_1 = not-a-number"])
def test_parse_refuses_a_value_with_letters(line):
    with pytest.raises(spice.SimulationError, match="missing from the log: tq_1"):
        spice.parse(f"{line}\n", ["tq_1"], "bench.log")


@pytest.mark.parametrize("line", ["tq0 = -", "tq0 = 1.2.3"])
def test_parse_refuses_an_unreadable_value(line):
    with pytest.raises(spice.SimulationError) as error:
        spice.parse(f"{line}\n", ["tq0"], "bench.log")
    assert "tq0 is not a number" in str(error.value)
    assert "bench.log" in str(error.value)
    assert line in str(error.value)


def test_parse_refuses_a_value_printed_twice():
    with pytest.raises(spice.SimulationError, match="tq_1 is printed twice"):
        spice.parse("tq_1 = 1e-9\ntq_0 = 3e-9\ntq_1 = 2e-9\n", ["tq_0", "tq_1"], "bench.log")


def test_parse_names_the_missing_value():
    with pytest.raises(spice.SimulationError, match=r"bench.log: missing from the log: tq_1$"):
        spice.parse("tq_0 = 1e-9\ntq_2 = 1e-9\n", ["tq_0", "tq_1", "tq_2"], "bench.log")


def test_parse_names_every_missing_value():
    with pytest.raises(spice.SimulationError, match="missing from the log: tq0, count"):
        spice.parse("", ["tq0", "count"], "bench.log")


@pytest.mark.parametrize("line", [
    " .meas tran tq_1 when v(q)=0.6 rise=1 failed!",
    "measure tq0 failed!",
    "Error: measure  tq_1  when(WHEN) : out of interval",
    "Error: no such vector q",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node q",
    "tran simulation(s) aborted",
])
def test_parse_refuses_a_log_that_reports_a_failure(line):
    # Every value is present, so only the reported failure can refuse the log.
    with pytest.raises(spice.SimulationError, match="bench.log: ngspice reports"):
        spice.parse(f"tq_0 = 1e-9\ntq_1 = 2e-9\n{line}\n", ["tq_0", "tq_1"], "bench.log")


# Corners

def test_corners_of_the_specification():
    found = spice.corners()
    assert list(found) == ["typ", "slow", "fast"]
    assert found["slow"] == spice.Corner("slow", "ss", 1.08, 125.0)


def test_unknown_corner_names_the_known_corners():
    with pytest.raises(spice.SimulationError, match="unknown corner 'nocorner': the corners are typ, slow, fast"):
        spice.corner("nocorner")


@pytest.mark.parametrize("limits, message", [
    (CASES / "nolimits.toml", "cannot read the corners"),
    (CASES / "limits_garbled.toml", "cannot read the corners"),
    (CASES / "limits_corner_without_vdd.toml", "is incomplete"),
    (CASES / "limits_vdd_not_a_number.toml", "is incomplete"),
    (CASES / "limits_no_corner.toml", "names no corner"),
    (CASES / "limits_corner_twice.toml", "corner typ is given twice"),
    (CASES / "limits_vdd_not_finite.toml", "has vdd nan"),
])
def test_bad_limits_file(limits, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.corners(limits)


def test_header_of_a_corner():
    text = spice.header(spice.corner("fast"), ["dut.sp"])
    lines = text.splitlines()
    assert lines[0].endswith("/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff")
    assert lines[1:] == [".temp -40", ".param vdd=1.32", '.include "dut.sp"']


# Workers

def workers_on(cpus):
    code = (f"import os; os.sched_setaffinity(0, {set(cpus)!r}); "
            "from knitshift import spice; print(spice.workers())")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    return int(result.stdout)


def test_workers_follow_the_affinity_mask():
    allowed = sorted(os.sched_getaffinity(0))
    assert workers_on(allowed[:1]) == 1
    assert workers_on(allowed) == len(allowed)


def test_workers_count_the_allowed_cores(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 5, 7})
    assert spice.workers() == 3


# Runs through ngspice

DIVIDER = """* Resistor divider, 1.2 V over 1 k and 3 k
V1 in 0 1.2
R1 in mid 1k
R2 mid 0 3k
.tran 1n 10n
.meas tran vmid FIND v(mid) AT=5n
{extra}
.end
"""


def test_prepared_folder_runs_one_thread(build):
    folder = spice.prepare(build / "run")
    assert (folder / ".spiceinit").read_text().endswith("\nset num_threads=1\n")


def test_run_reads_a_divider(build):
    folder = spice.prepare(build / "run")
    values = spice.run(folder, "divider", DIVIDER.format(extra=""), ["VMID"])
    assert values == {"vmid": pytest.approx(0.9, rel=1e-6)}
    assert "vmid" in (folder / "divider.log").read_text()


def test_run_refuses_a_failed_measure(build):
    # ngspice prints the failure on stderr and still exits 0.
    folder = spice.prepare(build / "run")
    deck = DIVIDER.format(extra=".meas tran tq_1 WHEN v(mid)=2 RISE=1")
    with pytest.raises(spice.SimulationError, match="ngspice reports.*tq_1"):
        spice.run(folder, "divider", deck, ["vmid", "tq_1"])


def test_run_refuses_a_non_zero_exit(build):
    folder = spice.prepare(build / "run")
    deck = DIVIDER.format(extra=".include nosuchfile.sp")
    with pytest.raises(spice.SimulationError, match=r"broken.log: ngspice exit 1$"):
        spice.run(folder, "broken", deck, ["vmid"])
    assert "nosuchfile.sp" in (folder / "broken.log").read_text()


def test_run_without_the_kit(monkeypatch, build):
    monkeypatch.setenv("PDK_ROOT", str(build / "nokit"))
    with pytest.raises(spice.SimulationError, match="no ihp-sg13g2 kit under"):
        spice.prepare(build / "run")


def test_parse_lowers_the_expected_names():
    assert spice.parse("TQ_0 = 1.5e-10\n", ["TQ_0"], "log") == {"tq_0": 1.5e-10}


# Sessions

CIRCUIT = """* Resistor divider in a session
V1 in 0 1.2
R1 in mid 1k
R2 mid 0 3k
.end
"""

RUN = "tran 1n 10n\nmeas tran vmid FIND v(mid) AT=5n"


def test_session_runs_altered_circuits_in_one_process(build):
    folder = spice.prepare(build / "session")
    with spice.Session(folder, "divider", CIRCUIT) as session:
        assert session.measure(RUN, ["vmid"]) == {"vmid": pytest.approx(0.9, rel=1e-6)}
        session.command("destroy all\nalter R2 = 1k")
        assert session.measure(RUN, ["vmid"]) == {"vmid": pytest.approx(0.6, rel=1e-6)}
    assert (folder / "divider.log").read_text().count("vmid") >= 2


@pytest.mark.parametrize("text, message", [
    ("meas tran tq_1 WHEN v(mid)=2 RISE=1", "ngspice reports.*tq_1"),
    ("nosuchcommand", "ngspice reports.*no such command"),
    ("wrdata nofolder/waves.txt v(mid)", "ngspice reports.*No such file"),
])
def test_session_refuses_an_error_line(build, text, message):
    folder = spice.prepare(build / "session")
    with pytest.raises(spice.SimulationError, match=message):
        with spice.Session(folder, "divider", CIRCUIT) as session:
            session.command("tran 1n 10n\n" + text)


def test_session_names_a_missing_measure(build):
    folder = spice.prepare(build / "session")
    with pytest.raises(spice.SimulationError, match="missing from the log: vlow"):
        with spice.Session(folder, "divider", CIRCUIT) as session:
            session.measure(RUN, ["vmid", "vlow"])


def test_session_fails_when_ngspice_ends_in_a_run(build):
    folder = spice.prepare(build / "session")
    with pytest.raises(spice.SimulationError, match="ngspice ended with exit"):
        with spice.Session(folder, "divider", CIRCUIT) as session:
            session.command("quit")


def test_session_refuses_a_circuit_that_does_not_load(build):
    folder = spice.prepare(build / "session")
    with pytest.raises(spice.SimulationError, match="broken.log: ngspice ended with exit 1"):
        with spice.Session(folder, "broken", CIRCUIT.replace(".end", ".include nosuchfile.sp\n.end")):
            pass


def test_session_refuses_a_non_zero_exit_at_the_end(monkeypatch, build):
    # A stand-in ngspice that answers each echo and exits 3 when told to quit.
    bin_folder = build / "bin"
    bin_folder.mkdir(parents=True)
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\nwhile read line; do\n  case \"$line\" in\n"
                    "    echo*) echo \"${line#echo }\" ;;\n    quit) exit 3 ;;\n  esac\ndone\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    folder = spice.prepare(build / "session")
    session = spice.Session(folder, "divider", CIRCUIT)
    assert session.command("tran 1n 10n") == ""
    with pytest.raises(spice.SimulationError, match="divider.log: ngspice exit 3"):
        session.close()
