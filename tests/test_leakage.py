"""Leakage states: the node files, the choice of figure and the longer hold.

The last tests read build/char, which `make lib` writes, and hold every state
whose operating point draws crossover current to its second figure, the same
state held ten times longer.
"""

import json
from pathlib import Path

import pytest

from knitshift import char

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = ("kn_tspc_dff_1", "kn_tspc_dff_2", "kn_nstspc_dff_1", "kn_nstspc_dff_2")
CORNERS = ("typ", "slow", "fast")

# Crossover states whose longer hold draws more than 1.5 times less, from `make lib`
# on the commit that added this test. signoff/pending lists them.
KNOWN_MISSES = {
    ("kn_tspc_dff_1", "fast", "!CLK&!D&!Q"), ("kn_tspc_dff_1", "fast", "!CLK&D&!Q"),
    ("kn_tspc_dff_2", "typ", "!CLK&!D&!Q"), ("kn_tspc_dff_2", "typ", "!CLK&D&!Q"),
    ("kn_tspc_dff_2", "fast", "!CLK&!D&!Q"), ("kn_tspc_dff_2", "fast", "!CLK&D&!Q"),
    ("kn_nstspc_dff_2", "fast", "CLK&D&Q"),
}

NODES = """* Intermediate Transient Solution
* Recorded at simulation time: 3.04167e-09
.ic v(vdd) = 1.2
.ic v(d0) = 1.2
.ic v(x0.y) = 1.1693
.ic v(x0.qn) = 4.33291e-07
.ic v(q0) = 1.2
"""


def write(tmp_path, text, name="state.nodes"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_node_file_is_read(tmp_path):
    voltages = char.read_nodes(write(tmp_path, NODES))
    assert voltages["x0.y"] == 1.1693
    assert voltages["q0"] == 1.2


@pytest.mark.parametrize("text, message", [
    ("", "holds no node voltages"),
    ("* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n", "holds no node voltages"),
    (NODES + ".ic v(x0.n2) = high\n", "cannot read the line"),
    (NODES + ".ic v(x0.n2) = nan\n", "cannot read the line"),
    (NODES + ".ic v(x0.n2)\n", "cannot read the line"),
    (NODES + "garbage\n", "cannot read the line"),
])
def test_empty_or_garbled_node_file_fails(tmp_path, text, message):
    with pytest.raises(char.CharError, match=message):
        char.read_nodes(write(tmp_path, text))


def test_missing_node_file_fails(tmp_path):
    with pytest.raises(char.CharError, match="was not written"):
        char.read_nodes(tmp_path / "absent.nodes")


def test_node_moved_just_past_a_tenth_of_vdd():
    held = {"x0.y": 1.0, "q0": 1.2, "vdd": 1.2}
    assert char.moved_nodes(held, {"x0.y": 1.0 - 0.121, "q0": 1.2}, 1.2)[0]["node"] == "y"
    assert char.moved_nodes(held, {"x0.y": 1.0 - 0.119, "q0": 1.2}, 1.2) == []


@pytest.mark.parametrize("first, second", [(0.5, 0.2), (0.2, 0.5)])
def test_moved_nodes_largest_first(first, second):
    held = {"x0.y": 1.2, "x0.qn": 1.2, "q0": 1.2}
    moved = char.moved_nodes(held, {"x0.y": first, "x0.qn": second, "q0": 1.2}, 1.2)
    assert [node["node"] for node in moved] == (["y", "qn"] if first < second else ["qn", "y"])


def test_output_named_q_when_moved():
    moved = char.moved_nodes({"x0.y": 1.2, "q0": 1.2}, {"x0.y": 1.2, "q0": 0.0}, 1.2)
    assert [node["node"] for node in moved] == ["Q"]


def test_operating_point_without_a_node_fails():
    with pytest.raises(char.CharError, match="no voltage for node x0.y"):
        char.moved_nodes({"x0.y": 1.2, "q0": 1.2}, {"q0": 1.2}, 1.2)


@pytest.mark.parametrize("first, second", [(100.0, 149.0), (149.0, 100.0)])
def test_agreement_inside_the_factor(first, second):
    assert char.agrees(first, second, 1.5)


@pytest.mark.parametrize("first, second", [(100.0, 151.0), (151.0, 100.0)])
def test_agreement_just_past_the_factor(first, second):
    assert not char.agrees(first, second, 1.5)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (-1.0, -1.0), (float("nan"), 1.0)])
def test_no_agreement_without_positive_figures(first, second):
    assert not char.agrees(first, second, 1.5)


def state(method, power, longer=None, levels=(1, 1, 1)):
    entry = {"clock": levels[0], "data": levels[1], "stored": levels[2], "method": method, "power_w": power}
    if longer is not None:
        entry["longer_power_w"] = longer
    return entry


def test_disagreements_only_of_crossover_states():
    crossover = "transient, crossover at the operating point"
    states = [state(crossover, 100.0, 160.0), state(crossover, 100.0, 110.0, (1, 0, 0)),
              state("transient, state lost at the operating point", 100.0, 1000.0),
              state("operating point", 100.0)]
    assert char.leakage_disagreements(states) == [states[0]]


def test_crossover_state_without_longer_hold_fails():
    with pytest.raises(char.CharError, match="CLK&D&Q has no figure of the longer hold"):
        char.leakage_disagreements([state("transient, crossover at the operating point", 100.0)])


def figures(cell, corner):
    path = BUILD / "char" / f"{cell}__{corner}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make lib first")
    return json.loads(path.read_text())


def crossover_states():
    for cell in CELLS:
        for corner in CORNERS:
            for name in ("!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q",
                         "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q", "CLK&D&Q"):
                mark = [pytest.mark.xfail(strict=True, reason="listed in signoff/pending")] \
                    if (cell, corner, name) in KNOWN_MISSES else []
                yield pytest.param(cell, corner, name, marks=mark, id=f"{cell}-{corner}-{name}")


@pytest.mark.parametrize("cell, corner, name", list(crossover_states()))
def test_crossover_state_agrees_with_longer_hold(cell, corner, name):
    states = {char.when_text(("CLK", "D", "Q"), (entry["clock"], entry["data"], entry["stored"])): entry
              for entry in figures(cell, corner)["leakage"]}
    entry = states[name]
    if entry["method"] != "transient, crossover at the operating point":
        return
    assert char.leakage_disagreements([entry]) == [], \
        f"{entry['power_w'] * 1e12:.1f} pW held 2 ns, {entry['longer_power_w'] * 1e12:.1f} pW held 20 ns"


def test_floating_y_of_kn_tspc_dff_1_takes_the_transient():
    entry = next(entry for entry in figures("kn_tspc_dff_1", "typ")["leakage"]
                 if (entry["clock"], entry["data"], entry["stored"]) == (1, 1, 1))
    assert entry["method"] == "transient, crossover at the operating point"
    assert "y" in [node["node"] for node in entry["moved"]]
    assert entry["operating_point_power_w"] > 1e-6
    assert 50e-12 < entry["power_w"] < 1e-9
