"""Characterisation of a flip-flop at one corner into a Liberty library.

The cell is simulated as `signoff extract` wrote it, with the kit's models for the
corner. Each table is swept in one ngspice deck with one transient per point, and
every transient writes its waveforms with wrdata. The figures are read from those
files, so that a capture that fails inside a constraint search is a measured
outcome and never a failed measure.
"""

import argparse
import json
import math
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from knitshift import spice

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/knitshift.toml"

NS = 1e-9
PS = 1e-12
PF = 1e-12

# Thresholds of the kit's Liberty: delay at 50%, transition from 20% to 80%.
DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# A straight ramp from rail to rail lasts the 20% to 80% transition over 0.6.
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)

PRESET_SLEW = 50 * PS
SETTLE = 4 * NS
QUIET = 0.5 * NS

# Table axes
SLOPE_MARGIN = 0.5
KIT_LARGEST_SLEW = 2.5074 * NS
# 0.7 splits the widest gap, where a straight line between 0.4 and 1 missed CLK to Q by 5%.
SLEW_FRACTIONS = (0.016, 0.06, 0.16, 0.4, 0.7, 1.0)
CONSTRAINT_FRACTIONS = (0.016, 0.16, 1.0)

# Time step. The step is at most EDGE_STEP from BEFORE_EDGE before a measured clock
# edge to AFTER_EDGE after it ends, or after a D change that ends within LATE_DATA of
# that, and at most COARSE_STEP elsewhere in the searches.
EDGE_STEP = 10 * PS
BEFORE_EDGE = 0.1 * NS
AFTER_EDGE = 0.4 * NS
LATE_DATA = 1 * NS
COARSE_STEP = 0.5 * NS
TICK_SOURCES = 16
TICKS_PER_SOURCE = 200

# Constraint searches
FOLLOWING_LEVEL = 50 * NS
PUSH_OUT = 1.10
BRACKET = 500 * PS
PULSE_FIRST = 100 * PS
FIRST_STEP = 40 * PS
STEP_GROWTH = (1, 4)
SEARCH_RUNS = 6
RESOLUTION = 2 * PS
TOLERANCE = 0.05
AIM_INSIDE = 0.005

# A passing offset this close to the push-out limit ends the search.
NEAR_LIMIT = 0.02

# A push-out under 0.5% is too close to the noise of the time step to steer the secant.
SMALLEST_PUSH_OUT = 0.005

# Leakage is read at the operating point from the node voltages this long after the
# last clock edge, as signoff's own leakage deck does.
LEAKAGE_AFTER_EDGE = 2 * NS


class CharError(Exception):
    """The characterisation cannot run or gives no valid figure."""


# Cell description

def read_cell(cell, root=PROJECT_ROOT):
    """The cell's characterisation settings from cells/CELL/char.toml."""
    path = root / "cells" / cell / "char.toml"
    if not path.is_file():
        known = sorted(p.parent.name for p in (root / "cells").glob("*/char.toml"))
        raise CharError(f"unknown cell {cell!r}: no {path.relative_to(root)}; "
                        f"the characterised cells are {', '.join(known)}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None
    for key in ("clock", "data", "output", "edge", "loads_pf", "clock_slope_ns"):
        if key not in data:
            raise CharError(f"{path}: {key} is missing")
    if data["edge"] != "rising":
        raise CharError(f"{path}: edge {data['edge']!r} is not characterised; only rising is")
    loads = data["loads_pf"]
    if (len(loads) < 5 or any(not isinstance(load, (int, float)) or load <= 0 for load in loads)
            or list(loads) != sorted(set(loads))):
        raise CharError(f"{path}: loads_pf must be at least five rising positive loads")
    data["path"] = path
    return data


def lef_area(cell, root=PROJECT_ROOT, build="build"):
    """Cell area in um2 from the SIZE of the built LEF, so that Liberty and LEF agree."""
    path = root / build / "lef" / f"{cell}.lef"
    if not path.is_file():
        raise CharError(f"no LEF at {path}: build the cell first (make cells-build CELLS={cell})")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            try:
                return float(words[1]) * float(words[3])
            except ValueError:
                break
    raise CharError(f"{path}: no readable SIZE line")


def clock_limit(cell, corner):
    """max_transition of the clock: the clock-slope figure less the margin, at most the kit's largest slew."""
    figures = cell["clock_slope_ns"]
    if corner.name not in figures:
        raise CharError(f"{cell['path']}: clock_slope_ns has no figure for {corner.name}")
    figure = figures[corner.name]
    if not isinstance(figure, (int, float)) or figure <= 0:
        raise CharError(f"{cell['path']}: clock_slope_ns.{corner.name} is not a positive number")
    return min(figure * NS * (1 - SLOPE_MARGIN), KIT_LARGEST_SLEW)


def axis(limit, fractions):
    return [round(limit * fraction / NS, 4) * NS for fraction in fractions]


# Extracted netlist

def extracted_netlist(cell, root=PROJECT_ROOT, build="build"):
    """build/extracted/CELL.spice, extracted again when it is missing or older than the GDS.

    signoff extract writes build/extracted whatever the build folder of the layout is.
    """
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    gds = root / build / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise CharError(f"no layout at {gds}: build the cell first (make cells-build CELLS={cell})")
    if not netlist.is_file() or netlist.stat().st_mtime < gds.stat().st_mtime:
        if shutil.which("signoff") is None:
            raise CharError("signoff is not on PATH, so the netlist cannot be extracted")
        result = subprocess.run(["signoff", "extract", CONFIG, "-D", f"build={build}", cell], cwd=root,
                                capture_output=True, text=True)
        if result.returncode != 0 or not netlist.is_file():
            raise CharError(f"signoff extract failed for {cell}: "
                            f"{(result.stdout + result.stderr).strip()[-500:]}")
    return netlist


def subcircuit_ports(netlist, cell):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharError(f"{netlist}: no subcircuit {cell}")


# Waveforms

class Wave:
    """A piecewise-linear source built from rail-to-rail edges."""

    def __init__(self, vdd, level=0):
        self.vdd = vdd
        self.level = level
        self.points = [(0.0, level * vdd)]

    def edge(self, start, slew):
        duration = slew * RAMP_PER_SLEW
        if start < self.points[-1][0]:
            raise CharError(f"source edges out of order at {start / NS:.4f} ns")
        self.points.append((start, self.level * self.vdd))
        self.level = 1 - self.level
        self.points.append((start + duration, self.level * self.vdd))
        return start + duration / 2

    def pulse(self, start, width, slew):
        """An edge and its return, width apart at 50%. A width under the ramp leaves a triangle short of the rail."""
        duration = slew * RAMP_PER_SLEW
        first = self.level
        if width >= duration:
            self.edge(start, slew)
            self.edge(start + width, slew)
            return start + duration / 2
        rate = self.vdd / duration
        peak_time = start + (duration + width) / 2
        peak = self.vdd / 2 + rate * width / 2
        self.points.append((start, first * self.vdd))
        self.points.append((peak_time, peak if first == 0 else self.vdd - peak))
        self.points.append((start + duration + width, first * self.vdd))
        return start + duration / 2

    def pwl(self, stop):
        points = self.points + [(stop + 1 * NS, self.level * self.vdd)]
        return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def merged(windows):
    """Windows sorted, with overlapping ones joined."""
    joined = []
    for begin, end in sorted(windows):
        if joined and begin <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], end))
        else:
            joined.append((begin, end))
    return joined


def tick_lists(windows, stop):
    """PWL lists with a corner every EDGE_STEP over the windows, TICKS_PER_SOURCE corners to a list."""
    corners = []
    for begin, end in merged(windows):
        count = max(1, math.ceil((min(end, stop) - begin) / EDGE_STEP))
        corners += [begin + k * EDGE_STEP for k in range(count + 1)]
    lists = []
    for first in range(0, len(corners), TICKS_PER_SOURCE):
        chunk = corners[first:first + TICKS_PER_SOURCE]
        points = [(0.0, 0)] + [(time, k % 2) for k, time in enumerate(chunk)] + [(stop + 1 * NS, 0)]
        lists.append(" ".join(f"{time:.6e} {level}" for time, level in points))
    if len(lists) > TICK_SOURCES:
        raise CharError(f"the edge windows need {len(lists)} tick sources, more than {TICK_SOURCES}")
    lists += [f"0 0 {stop + 1 * NS:.6e} 0"] * (TICK_SOURCES - len(lists))
    return lists


# Decks

class Deck:
    """One deck of transients, each with copies of the cell that have their own clock, D and load."""

    def __init__(self, cell, corner, netlist, ports, copies):
        self.cell, self.corner, self.netlist, self.ports, self.copies = cell, corner, netlist, ports, copies
        self.points = []

    def add(self, copies, stop, windows=(), max_step=EDGE_STEP, nodes=False):
        """copies: (clock wave, D wave, load) for each copy of the cell."""
        if len(copies) != self.copies:
            raise CharError(f"a point of this deck needs {self.copies} copies, not {len(copies)}")
        self.points.append({"copies": copies, "stop": stop, "windows": list(windows),
                            "max_step": max_step, "nodes": nodes})

    def text(self, name):
        cell = self.cell
        lines = [f"* {name}: {cell['name']} at {self.corner.name}, generated by knitshift.char",
                 spice.header(self.corner, [self.netlist]).rstrip(), spice.OPTIONS,
                 f"vvdd vdd 0 {self.corner.vdd:g}", "vvss vss 0 0",
                 "* Sources on unloaded nodes put a breakpoint every 10 ps at the edges, so that the time",
                 "* step stays short there while the rest may be coarse. Each takes a short list, because",
                 "* alter drops a list of more than about 1000 values without a message."]
        for tick in range(TICK_SOURCES):
            lines += [f"vtick{tick} tick{tick} 0 pwl(0 0 1 0)", f"rtick{tick} tick{tick} 0 1meg"]
        saved = ["i(vvdd)"]
        for copy in range(self.copies):
            nodes = {cell["clock"]: f"clk{copy}", cell["data"]: f"d{copy}",
                     cell["output"]: f"q{copy}", "VDD": "vdd", "VSS": "vss"}
            missing = [port for port in self.ports if port not in nodes]
            if missing:
                raise CharError(f"{cell['name']}: port {', '.join(missing)} is not driven by the bench")
            lines += [f"x{copy} {' '.join(nodes[port] for port in self.ports)} {cell['name']}",
                      f"vclk{copy} clk{copy} 0 pwl(0 0 1 0)",
                      f"vd{copy} d{copy} 0 pwl(0 0 1 0)",
                      f"cq{copy} q{copy} 0 1f"]
            saved += [f"v(clk{copy})", f"v(d{copy})", f"v(q{copy})", f"i(vclk{copy})", f"i(vd{copy})"]
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
        for index, point in enumerate(self.points):
            stop = point["stop"]
            for tick, values in enumerate(tick_lists(point["windows"], stop)):
                lines.append(f"alter @vtick{tick}[pwl] = [ {values} ]")
            for copy, (clock, data, load) in enumerate(point["copies"]):
                lines.append(f"alter @vclk{copy}[pwl] = [ {clock.pwl(stop)} ]")
                lines.append(f"alter @vd{copy}[pwl] = [ {data.pwl(stop)} ]")
                lines.append(f"alter cq{copy} = {load:.6e}")
            lines.append(f"tran {min(point['max_step'], 1 * PS):.3e} {stop:.6e} 0 {point['max_step']:.3e}")
            lines.append(f"wrdata {name}_{index}.txt {' '.join(saved)}")
            if point["nodes"]:
                lines.append(f"wrnodev {name}_{index}.nodes")
            lines.append(f"echo point {index} written")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def read_waves(path, copies):
    """Columns of one point's wrdata file by name."""
    if not path.is_file():
        raise CharError(f"{path} was not written")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            raise CharError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise CharError(f"{path}:{number}: {len(values)} values under {len(header)} names, "
                            f"or a value that is not finite")
        data.append(values)
    if len(data) < 10:
        raise CharError(f"{path} holds {len(data)} time points")
    columns = {name: [row[k] for row in data] for k, name in enumerate(header)}
    expected = ["time", "i(vvdd)"] + [f"v(q{copy})" for copy in range(copies)]
    missing = [name for name in expected if name not in columns]
    if missing:
        raise CharError(f"{path}: no column {', '.join(missing)}")
    return columns


def run_deck(deck, folder, name):
    """Run a deck in a folder of its own and return the waves of each point."""
    if folder.exists():
        shutil.rmtree(folder)
    spice.prepare(folder)
    try:
        spice.run(folder, name, deck.text(name), expected=[])
    except spice.SimulationError as error:
        raise CharError(str(error)) from None
    log = (folder / f"{name}.log").read_text()
    for index in range(len(deck.points)):
        if f"point {index} written" not in log:
            raise CharError(f"{folder / name}.log: point {index} did not finish")
    waves = [read_waves(folder / f"{name}_{index}.txt", deck.copies) for index in range(len(deck.points))]
    for index, (point, wave) in enumerate(zip(deck.points, waves)):
        times = wave["time"]
        if times[-1] < point["stop"] * (1 - 1e-6):
            raise CharError(f"{folder / name}_{index}.txt ends at {times[-1] / NS:.3f} ns, "
                            f"before {point['stop'] / NS:.3f} ns")
        for begin, end in merged(point["windows"]):
            inside = [time for time in times if begin <= time <= min(end, point["stop"])]
            gaps = [later - earlier for earlier, later in zip(inside, inside[1:])]
            if not gaps or max(gaps) > EDGE_STEP * 1.001:
                raise CharError(f"{folder / name}_{index}.txt: the time step exceeds {EDGE_STEP / PS:g} ps "
                                f"between {begin / NS:.3f} and {end / NS:.3f} ns")
    return waves


# Wave measurements

def crossing(times, values, level, after, rising):
    """First time after `after` that the wave crosses level in the given sense, or None."""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            time = times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])
            if time >= after:
                return time
    return None


def value_at(times, values, time):
    for k in range(1, len(times)):
        if times[k] >= time:
            span = times[k] - times[k - 1]
            fraction = 0.0 if span == 0 else (time - times[k - 1]) / span
            return values[k - 1] + fraction * (values[k] - values[k - 1])
    raise CharError(f"no wave point at {time / NS:.3f} ns")


def integral(times, values, begin, end):
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], begin), min(times[k], end)
        if right <= left:
            continue
        span = times[k] - times[k - 1]
        a = values[k - 1] + (values[k] - values[k - 1]) * (left - times[k - 1]) / span
        b = values[k - 1] + (values[k] - values[k - 1]) * (right - times[k - 1]) / span
        total += (a + b) / 2 * (right - left)
    return total


def supply_energy(waves, vdd, begin, end):
    """Energy from VDD over an edge's window, less the static power of the state it leaves behind.

    The static power is read over the window's last QUIET, after the edge has settled.
    Read before the edge instead, it would carry the current that a dynamic cell draws
    only in the old state: the NSTSPC cells draw microamperes with CLK low and Q high.
    """
    times, current = waves["time"], waves["i(vvdd)"]
    static = -vdd * integral(times, current, end - QUIET, end) / QUIET
    return -vdd * integral(times, current, begin, end) - static * (end - begin)


def output_edge(waves, copy, vdd, edge_time, rising):
    """Delay from the clock's 50% point and 20% to 80% transition of Q after an edge, or None."""
    times, q = waves["time"], waves[f"v(q{copy})"]
    after = edge_time - 0.5 * NS
    middle = crossing(times, q, DELAY_THRESHOLD * vdd, after, rising)
    first = crossing(times, q, (SLEW_LOW if rising else SLEW_HIGH) * vdd, after, rising)
    last = crossing(times, q, (SLEW_HIGH if rising else SLEW_LOW) * vdd, after, rising)
    if None in (middle, first, last):
        return None
    return {"delay": middle - edge_time, "slew": last - first}


def reshape(values, rows, columns):
    return [values[row * columns:(row + 1) * columns] for row in range(rows)]


# Delay and output energy

def delay_tables(context):
    """CLK to Q delay, transition and internal energy over clock slew and load, both Q edges in one transient."""
    vdd = context["corner"].vdd
    slews, loads = context["clock_slews"], context["loads"]
    deck = Deck(context["cell"], context["corner"], context["netlist"], context["ports"], 1)
    plan = []
    for slew in slews:
        duration = slew * RAMP_PER_SLEW
        for load in loads:
            clock, data = Wave(vdd), Wave(vdd)
            clock.edge(1 * NS, PRESET_SLEW)
            clock.edge(3 * NS, PRESET_SLEW)
            data.edge(4 * NS, PRESET_SLEW)
            rise_start = 6 * NS
            rise_time = clock.edge(rise_start, slew)
            fall_start = rise_start + duration + SETTLE
            clock.edge(fall_start, slew)
            data.edge(fall_start + duration + 1 * NS, PRESET_SLEW)
            second_start = fall_start + duration + 3 * NS
            second_time = clock.edge(second_start, slew)
            stop = second_start + duration + SETTLE
            windows = [(start - BEFORE_EDGE, start + duration + AFTER_EDGE) for start in (rise_start, second_start)]
            deck.add([(clock, data, load)], stop, windows, max_step=0.1 * NS)
            plan.append((slew, load, rise_start, rise_time, fall_start, second_start, second_time, stop))

    waves_list = run_deck(deck, context["folder"] / "delay", "delay")
    table = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                   "rise_energy", "fall_energy")}
    for (slew, load, rise_start, rise_time, fall_start, second_start, second_time, stop), waves in \
            zip(plan, waves_list):
        rise = output_edge(waves, 0, vdd, rise_time, True)
        fall = output_edge(waves, 0, vdd, second_time, False)
        if rise is None or fall is None:
            raise CharError(f"delay at clock slew {slew / NS:g} ns, load {load / PF:g} pF: Q did not switch")
        table["cell_rise"].append(rise["delay"])
        table["cell_fall"].append(fall["delay"])
        table["rise_transition"].append(rise["slew"])
        table["fall_transition"].append(fall["slew"])
        rise_energy = supply_energy(waves, vdd, rise_start, fall_start)
        fall_energy = supply_energy(waves, vdd, second_start, stop)
        table["rise_energy"].append(rise_energy - load * vdd * vdd)
        table["fall_energy"].append(fall_energy)
    return {name: reshape(values, len(slews), len(loads)) for name, values in table.items()}


# Input energy and capacitance

def input_power(context, pin):
    """Energy of each edge of one input and its charge, with the other input held at each level.

    The clock toggles with D held, so that Q equals D. D toggles with the clock held,
    after an edge has stored the first D value.
    """
    vdd = context["corner"].vdd
    slews = context["clock_slews"]
    deck = Deck(context["cell"], context["corner"], context["netlist"], context["ports"], 1)
    plan = []
    for level in (0, 1):
        for slew in slews:
            duration = slew * RAMP_PER_SLEW
            window = duration + 2 * NS
            if pin == "clock":
                clock, data = Wave(vdd), Wave(vdd, level)
                starts = [1 * NS + k * window for k in range(6)]
                for start in starts:
                    clock.edge(start, slew)
                measured = {"rise": starts[4], "fall": starts[3]}
                stop = starts[-1] + window
            else:
                clock, data = Wave(vdd), Wave(vdd)
                clock.edge(1 * NS, PRESET_SLEW)
                if not level:
                    clock.edge(3 * NS, PRESET_SLEW)
                measured = {"rise": 5 * NS, "fall": 5 * NS + window}
                data.edge(measured["rise"], slew)
                data.edge(measured["fall"], slew)
                stop = measured["fall"] + window
            deck.add([(clock, data, context["loads"][0])], stop, max_step=min(EDGE_STEP, duration / 10))
            plan.append((level, measured, window))

    waves_list = run_deck(deck, context["folder"] / pin, pin)
    source = "i(vclk0)" if pin == "clock" else "i(vd0)"
    result = {level: {"rise_energy": [], "fall_energy": [], "rise_charge": [], "fall_charge": []}
              for level in (0, 1)}
    for (level, measured, window), waves in zip(plan, waves_list):
        for edge, start in measured.items():
            result[level][f"{edge}_energy"].append(supply_energy(waves, vdd, start, start + window))
            charge = abs(integral(waves["time"], waves[source], start, start + window))
            result[level][f"{edge}_charge"].append(charge)
    return result


# Constraints

class Search:
    """Bracketed secant search for the least passing offset of one table point.

    The offset grows towards safety: setup time, hold time or pulse width. The first
    run tries three offsets around a first guess. Until both a passing and a failing
    offset are known, each run steps out by a growing step, up to the bracket's ends,
    so that a point outside the bracket is found and refused. Then each run tries the
    secant estimate on 1 / (push-out - 1), which is close to linear in the offset near
    the failure point, with an offset close on each side of it, or splits the bracket
    in three. A cell may pass again below a failing offset, so the constraint is the
    least offset above which every run passed.
    """

    def __init__(self, label, low, high, first, step=None):
        self.label = label
        self.low, self.high, self.first = low, high, first
        self.step = FIRST_STEP if step is None else step
        self.samples = []

    def record(self, offset, result):
        self.samples.append((offset, result))

    def passing(self):
        """Least passing offset above every failing one; a pass below a failure does not count."""
        failing = self.failing()
        offsets = [offset for offset, result in self.samples
                   if result["passes"] and (failing is None or offset > failing)]
        return min(offsets) if offsets else None

    def failing(self):
        offsets = [offset for offset, result in self.samples if not result["passes"]]
        return max(offsets) if offsets else None

    def converged(self):
        passing, failing = self.passing(), self.failing()
        if passing is None or failing is None:
            return False
        near = dict(self.samples)[passing]["push_out"] >= PUSH_OUT - NEAR_LIMIT
        return near or passing - failing <= max(RESOLUTION, TOLERANCE * abs(passing))

    def next_offsets(self):
        if not self.samples:
            return [self.first - self.step, self.first, self.first + self.step]
        passing, failing = self.passing(), self.failing()
        if passing is None:
            if failing >= self.high:
                raise CharError(f"{self.label}: fails at {self.high / PS:g} ps, the passing end of the bracket")
            step = failing - self.first
            return [min(failing + step * growth, self.high) for growth in STEP_GROWTH]
        if failing is None:
            if min(offset for offset, _ in self.samples) <= self.low:
                raise CharError(f"{self.label}: passes at {self.low / PS:g} ps, the failing end of the bracket")
            step = self.first - passing
            return [max(passing - step * growth, self.low) for growth in STEP_GROWTH]

        # Secant on the samples nearest the limit, aimed just inside it.
        target = 1 / (PUSH_OUT - 1 - AIM_INSIDE)
        known = sorted(((offset, 1 / (result["push_out"] - 1))
                        for offset, result in self.samples
                        if result["right"] and result["push_out"] is not None
                        and result["push_out"] - 1 >= SMALLEST_PUSH_OUT and failing <= offset <= passing),
                       key=lambda item: abs(item[1] - target))
        # Split the bracket in three when the secant has no two points or its last run missed on one side.
        thirds = [failing + (passing - failing) * k / 3 for k in (1, 2)]
        last = {result["passes"] for _, result in self.samples[-2:]}
        if len(known) < 2 or known[0][1] == known[1][1] or len(last) == 1:
            return thirds

        # The estimate with a close offset each side closes most brackets in one run.
        (a, value_a), (b, value_b) = known[:2]
        guess = a + (target - value_a) * (b - a) / (value_b - value_a)
        half = RESOLUTION / 2
        guess = min(max(guess, failing + half), passing - half)
        return [guess - half / 2, guess + half / 2]

    def result(self):
        if not self.converged():
            runs = "; ".join(f"{offset / PS:.1f} ps {'passes' if result['passes'] else 'fails'}"
                             + ("" if result["push_out"] is None else f" at {result['push_out']:.3f}")
                             for offset, result in self.samples)
            raise CharError(f"{self.label}: undecided after {SEARCH_RUNS} runs, offsets in their order "
                            f"with the push-out: {runs}")
        return self.passing()


def judge(waves, copy, vdd, edge_time, rising, check_time, reference):
    """Pass or fail of one copy, with its push-out over the reference delay."""
    end = value_at(waves["time"], waves[f"v(q{copy})"], check_time)
    right = end > vdd / 2 if rising else end < vdd / 2
    edge = output_edge(waves, copy, vdd, edge_time, rising)
    push_out = None if edge is None else edge["delay"] / reference
    return {"passes": right and push_out is not None and push_out <= PUSH_OUT,
            "right": right, "push_out": push_out}


def constraint_copy(context, kind, captured, data_slew, clock_slew, offset):
    """Clock and D of one copy, with the time of its capturing edge, the check time and the stop.

    Each copy first stores the opposite value, so that the capturing edge moves Q.
    Offset None gives the reference: D changed long before the edge or long after
    it, or a long pulse. Q is checked at the end of the level that follows.
    """
    vdd = context["corner"].vdd
    clock_ramp = clock_slew * RAMP_PER_SLEW
    data_ramp = data_slew * RAMP_PER_SLEW
    clock, data = Wave(vdd), Wave(vdd, 1 - captured)
    clock.edge(1 * NS, PRESET_SLEW)

    if kind in ("setup", "hold"):
        clock.edge(3 * NS, PRESET_SLEW)
        edge_start = 5 * NS + data_ramp + BRACKET
        edge_time = clock.edge(edge_start, clock_slew)
        check_time = edge_start + clock_ramp + FOLLOWING_LEVEL
        clock.edge(check_time, clock_slew)
        if kind == "setup":
            change = 3.3 * NS if offset is None else edge_time - offset - data_ramp / 2
            data.edge(change, data_slew)
        else:
            data.edge(3.3 * NS, PRESET_SLEW)
            data.edge(edge_time + (5 * NS if offset is None else offset) - data_ramp / 2, data_slew)
        data_start = data.points[-2][0]
        # Short steps around the capturing edge, and over a D change that ends soon after it.
        edge_end = edge_start + clock_ramp
        window = (edge_start - BEFORE_EDGE,
                  max(edge_end, min(data_start + data_ramp, edge_end + LATE_DATA)) + AFTER_EDGE)

    elif kind == "pulse_high":
        clock.edge(3 * NS, PRESET_SLEW)
        data.edge(3.3 * NS, PRESET_SLEW)
        edge_start = 5 * NS
        width = 3 * NS if offset is None else offset
        edge_time = clock.pulse(edge_start, width, clock_slew)
        check_time = edge_start + clock_ramp + width + FOLLOWING_LEVEL
        window = (edge_start - BEFORE_EDGE, edge_start + clock_ramp + width + AFTER_EDGE)

    elif kind == "pulse_low":
        data.edge(2 * NS, PRESET_SLEW)
        edge_start = 5 * NS
        width = 3 * NS if offset is None else offset
        edge_time = clock.pulse(edge_start, width, clock_slew) + width
        check_time = edge_start + clock_ramp + width + FOLLOWING_LEVEL
        window = (edge_start - BEFORE_EDGE, edge_start + clock_ramp + width + AFTER_EDGE)

    else:
        raise CharError(f"unknown constraint kind {kind!r}")
    return clock, data, edge_time, check_time, window


CONSTRAINTS = {
    # table: kind, captured value
    "setup_rise": ("setup", 1),
    "setup_fall": ("setup", 0),
    "hold_rise": ("hold", 0),
    "hold_fall": ("hold", 1),
    "pulse_high_q1": ("pulse_high", 1),
    "pulse_high_q0": ("pulse_high", 0),
    "pulse_low_q1": ("pulse_low", 1),
    "pulse_low_q0": ("pulse_low", 0),
}


def widest_pulse(first, second):
    """Pulse width of each clock slew that serves both stored values: the greater of the two."""
    if len(first[0]) != len(second[0]):
        raise CharError("pulse-width tables of the two stored values differ in length")
    return [[max(a, b) for a, b in zip(first[0], second[0])]]


def constraint_table(context, name):
    """One setup, hold or pulse-width table, each run of its searches one deck with one transient a point."""
    kind, captured = CONSTRAINTS[name]
    vdd = context["corner"].vdd
    slews = context["constraint_slews"]
    rising = captured == 1
    if kind in ("setup", "hold"):
        points = [(data_slew, clock_slew) for data_slew in slews for clock_slew in slews]
    else:
        points = [(PRESET_SLEW, clock_slew) for clock_slew in slews]

    # Slow edges move the failure point by up to half of each ramp, so the bracket grows by as much.
    searches = []
    for data_slew, clock_slew in points:
        label = f"{name} at D slew {data_slew / NS:g} ns, CLK slew {clock_slew / NS:g} ns"
        widening = (data_slew + clock_slew) * RAMP_PER_SLEW / 2
        if kind in ("setup", "hold"):
            searches.append(Search(label, -BRACKET - widening, BRACKET + widening, 0.0,
                                   FIRST_STEP + widening / 10))
        else:
            # A pulse shorter than its ramps never reaches the rail, so the bracket takes a whole ramp.
            clock_ramp = clock_slew * RAMP_PER_SLEW
            searches.append(Search(label, 0.0, BRACKET + clock_ramp, PULSE_FIRST, FIRST_STEP + clock_ramp / 10))
    references = [None] * len(points)

    for run in range(SEARCH_RUNS):
        active = [index for index, search in enumerate(searches) if not search.converged()]
        if not active:
            break
        offsets = {index: ([None] if run == 0 else []) + searches[index].next_offsets() for index in active}
        copies = max(len(item) for item in offsets.values())
        for item in offsets.values():
            item += [item[-1]] * (copies - len(item))
        deck = Deck(context["cell"], context["corner"], context["netlist"], context["ports"], copies)
        made = {}
        for index in active:
            data_slew, clock_slew = points[index]
            made[index] = [constraint_copy(context, kind, captured, data_slew, clock_slew, offset)
                           for offset in offsets[index]]
            stop = max(copy[3] for copy in made[index]) + 0.3 * NS
            deck.add([(copy[0], copy[1], context["loads"][0]) for copy in made[index]], stop,
                     windows=[copy[4] for copy in made[index]], max_step=COARSE_STEP)
        waves_list = run_deck(deck, context["folder"] / name / f"run{run}", f"{name}_{run}")
        for index, waves in zip(active, waves_list):
            for copy, offset in enumerate(offsets[index]):
                _, _, edge_time, check_time, _ = made[index][copy]
                if offset is None:
                    reference = output_edge(waves, copy, vdd, edge_time, rising)
                    end = value_at(waves["time"], waves[f"v(q{copy})"], check_time)
                    if reference is None or (end > vdd / 2) != rising:
                        raise CharError(f"{searches[index].label}: the reference capture fails")
                    references[index] = reference["delay"]
                else:
                    searches[index].record(offset, judge(waves, copy, vdd, edge_time, rising,
                                                         check_time, references[index]))

    values = [search.result() for search in searches]
    context["progress"](f"{name}: {len(points)} points, at most {SEARCH_RUNS} runs each")
    context["searches"][name] = [
        {"point": search.label, "reference_delay": reference,
         "runs": [{"offset": offset, "passes": result["passes"], "push_out": result["push_out"]}
                  for offset, result in search.samples]}
        for search, reference in zip(searches, references)]
    if kind in ("setup", "hold"):
        return reshape(values, len(slews), len(slews))
    return [values]


# Leakage

LEAKAGE_STATES = [(clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]


def leakage(context):
    """Leakage of each clock level, D and stored value, at the operating point from the state 2 ns after the last edge.

    The node voltages of a transient seed the operating point, as in signoff's own
    leakage deck. Where the operating point loses the stored value, because a
    floating node settles elsewhere, the leakage is the transient's mean supply
    power over the last 0.5 ns before that time, and the state is marked so.
    """
    corner, vdd = context["corner"], context["corner"].vdd
    cell = context["cell"]
    deck = Deck(cell, corner, context["netlist"], context["ports"], 1)
    ends = []
    for clock_level, data_level, stored in LEAKAGE_STATES:
        clock, data = Wave(vdd), Wave(vdd, stored)
        edge = clock.edge(1 * NS, PRESET_SLEW)
        if not clock_level:
            edge = clock.edge(3 * NS, PRESET_SLEW)
        if data_level != stored:
            data.edge(edge + 0.5 * NS, PRESET_SLEW)
        stop = edge + LEAKAGE_AFTER_EDGE
        deck.add([(clock, data, context["loads"][0])], stop, max_step=EDGE_STEP, nodes=True)
        ends.append(stop)
    folder = context["folder"] / "leakage"
    waves_list = run_deck(deck, folder, "states")

    # Operating point of every state, each in a subcircuit seeded from its transient
    lines = [f"* leakage: {cell['name']} at {corner.name}, generated by knitshift.char",
             spice.header(corner, [context["netlist"]]).rstrip(), spice.OPTIONS]
    nodes = {cell["clock"]: "clk0", cell["data"]: "d0", cell["output"]: "q0", "VDD": "vdd", "VSS": "vss"}
    measures = []
    for index, (clock_level, data_level, stored) in enumerate(LEAKAGE_STATES):
        lines += [f".subckt state{index}",
                  f"x0 {' '.join(nodes[port] for port in context['ports'])} {cell['name']}",
                  f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
                  f"vclk0 clk0 0 {clock_level * vdd:g}", f"vd0 d0 0 {data_level * vdd:g}",
                  ".ends", f"xs{index} state{index}"]
        path = folder / f"states_{index}.nodes"
        if not path.is_file():
            raise CharError(f"{path} was not written")
        for line in path.read_text().splitlines():
            words = line.replace("=", " ").split()
            if len(words) == 3 and words[0] == ".ic" and words[1].startswith("v(x0.") or \
                    len(words) == 3 and words[1] == "v(q0)":
                node = words[1][2:-1]
                lines.append(f".nodeset v(xs{index}.{node})={words[2]}")
        measures += [f"leakage_{index}", f"q_{index}"]
    lines.append(".control")
    lines.append("op")
    for index, (clock_level, data_level, _) in enumerate(LEAKAGE_STATES):
        lines.append(f"let leakage_{index} = -{vdd:g}*i(v.xs{index}.vvdd)"
                     f" - {clock_level * vdd:g}*i(v.xs{index}.vclk0) - {data_level * vdd:g}*i(v.xs{index}.vd0)")
        lines.append(f"print leakage_{index}")
        lines.append(f"let q_{index} = v(xs{index}.q0)")
        lines.append(f"print q_{index}")
    lines += ["quit", ".endc", ".end"]
    try:
        values = spice.run(folder, "operating_point", "\n".join(lines) + "\n", measures)
    except spice.SimulationError as error:
        raise CharError(str(error)) from None

    result = []
    for index, ((clock_level, data_level, stored), waves, stop) in enumerate(zip(LEAKAGE_STATES, waves_list, ends)):
        q = values[f"q_{index}"]
        kept = (q > 0.9 * vdd) if stored else (q < 0.1 * vdd)
        transient = -vdd * integral(waves["time"], waves["i(vvdd)"], stop - 0.5 * NS, stop) / (0.5 * NS)
        if kept:
            power, method = values[f"leakage_{index}"], "operating point"
        else:
            power, method = transient, "transient, state lost at the operating point"
        result.append({"clock": clock_level, "data": data_level, "stored": stored,
                       "power_w": power, "method": method, "transient_power_w": transient})
    return result


# Liberty

def format_numbers(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def table_lines(name, template, values, scale, index_1, index_2=None, indent=8):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f'{pad}  index_1 ("{format_numbers(index_1[0], index_1[1])}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{format_numbers(index_2[0], index_2[1])}");')
    rows = [f'{pad}    "{format_numbers(row, scale)}"' for row in values]
    lines.append(f"{pad}  values ( \\")
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def when_text(pins, levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(pins, levels))


def liberty_text(figures):
    """A whole library for one cell at one corner, in the kit's units and thresholds."""
    cell, corner = figures["cell"], figures["corner"]
    name, clock, data, output = cell["name"], cell["clock"], cell["data"], cell["output"]
    slews, loads, constraint_slews = figures["clock_slews"], figures["loads"], figures["constraint_slews"]
    slew_axis, load_axis, constraint_axis = (slews, NS), (loads, PF), (constraint_slews, NS)
    delay = f"delay_{len(slews)}x{len(loads)}"
    power = f"power_{len(slews)}x{len(loads)}"
    passive = f"passive_power_{len(slews)}"
    constraint = f"constraint_{len(constraint_slews)}x{len(constraint_slews)}"
    pulse = f"pulse_width_{len(constraint_slews)}"
    library = f"{name}__{corner.name}"
    lines = [
        "/* Generated by python -m knitshift.char from the netlist of signoff extract; do not edit. */",
        f"library ({library}) {{",
        '  comment : "knitshift, characterised by knitshift.char with ngspice";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({library}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {library};",
        f"  lu_table_template ({delay}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{format_numbers(slews, NS)}");',
        f'    index_2 ("{format_numbers(loads, PF)}");',
        "  }",
        f"  power_lut_template ({power}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{format_numbers(slews, NS)}");',
        f'    index_2 ("{format_numbers(loads, PF)}");',
        "  }",
        f"  power_lut_template ({passive}) {{",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{format_numbers(slews, NS)}");',
        "  }",
        f"  lu_table_template ({constraint}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{format_numbers(constraint_slews, NS)}");',
        f'    index_2 ("{format_numbers(constraint_slews, NS)}");',
        "  }",
        f"  lu_table_template ({pulse}) {{",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{format_numbers(constraint_slews, NS)}");',
        "  }",
        f"  cell ({name}) {{",
        f"    area : {cell['area_um2']:g};",
        f"    cell_leakage_power : {sum(s['power_w'] for s in figures['leakage']) / len(figures['leakage']) / 1e-12:.6g};",
    ]
    for state in figures["leakage"]:
        condition = when_text([clock, data, output], [state["clock"], state["data"], state["stored"]])
        lines += ["    leakage_power () {", f"      value : {state['power_w'] / 1e-12:.6g};",
                  f'      when : "{condition}";', "    }"]
    lines += ["    ff (IQ, IQN) {", f'      next_state : "{data}";', f'      clocked_on : "{clock}";', "    }"]

    # Output
    tables = figures["delay"]
    clock_power = figures["clock_power"]
    lines += [f"    pin ({output}) {{", '      direction : "output";', '      function : "IQ";',
              f"      max_capacitance : {loads[-1] / PF:g};",
              "      timing () {", f'        related_pin : "{clock}";', "        timing_sense : non_unate;",
              "        timing_type : rising_edge;"]
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table_lines(table, delay, tables[table], NS, slew_axis, load_axis)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{clock}";']
    for edge in ("rise", "fall"):
        lines += table_lines(f"{edge}_power", power, tables[f"{edge}_energy"], PF, slew_axis, load_axis)
    lines += ["      }", "    }"]

    # Clock
    lines += [f"    pin ({clock}) {{", "      clock : true;", '      direction : "input";']
    lines += capacitance_lines(figures["clock_power"], corner.vdd)
    lines += [f"      max_transition : {figures['clock_limit'] / NS:.6g};",
              "      timing () {", f'        related_pin : "{clock}";', "        timing_type : min_pulse_width;"]
    constraints = figures["constraints"]
    high = widest_pulse(constraints["pulse_high_q1"], constraints["pulse_high_q0"])
    low = widest_pulse(constraints["pulse_low_q1"], constraints["pulse_low_q0"])
    lines += table_lines("rise_constraint", pulse, high, NS, constraint_axis)
    lines += table_lines("fall_constraint", pulse, low, NS, constraint_axis)
    lines.append("      }")
    for level in (0, 1):
        lines += power_lines(when_text([data, output], [level, level]), clock_power[level], passive, slew_axis)
    lines.append("    }")

    # Data
    data_power = figures["data_power"]
    lines += [f"    pin ({data}) {{", '      direction : "input";', '      nextstate_type : "data";']
    lines += capacitance_lines(data_power, corner.vdd)
    lines.append(f"      max_transition : {constraint_slews[-1] / NS:.6g};")
    for timing_type, rise, fall in (("setup_rising", "setup_rise", "setup_fall"),
                                    ("hold_rising", "hold_rise", "hold_fall")):
        lines += ["      timing () {", f'        related_pin : "{clock}";',
                  f"        timing_type : {timing_type};"]
        lines += table_lines("rise_constraint", constraint, figures["constraints"][rise], NS,
                             constraint_axis, constraint_axis)
        lines += table_lines("fall_constraint", constraint, figures["constraints"][fall], NS,
                             constraint_axis, constraint_axis)
        lines.append("      }")
    for level in (0, 1):
        lines += power_lines(when_text([clock], [level]), data_power[level], passive, slew_axis)
    lines += ["    }", "  }", "}"]
    return "\n".join(lines) + "\n"


def power_lines(when, energies, template, slew_axis):
    """An input pin's internal_power group for one state."""
    lines = ["      internal_power () {", f'        when : "{when}";']
    lines += table_lines("rise_power", template, [energies["rise_energy"]], PF, slew_axis)
    lines += table_lines("fall_power", template, [energies["fall_energy"]], PF, slew_axis)
    return lines + ["      }"]


def capacitance_lines(power, vdd):
    """Pin capacitance as charge over swing, over both levels of the other input and every slew."""
    rise = [charge / vdd for level in (0, 1) for charge in power[level]["rise_charge"]]
    fall = [charge / vdd for level in (0, 1) for charge in power[level]["fall_charge"]]
    mean = (sum(rise) + sum(fall)) / (len(rise) + len(fall))
    return [f"      capacitance : {mean / PF:.6g};",
            f"      rise_capacitance : {sum(rise) / len(rise) / PF:.6g};",
            f"      fall_capacitance : {sum(fall) / len(fall) / PF:.6g};"]


# Run

def characterise(cell_name, corner_name, out, root=PROJECT_ROOT, build="build", progress=print):
    """Characterise one cell at one corner; write the Liberty and the figures, or nothing."""
    cell = read_cell(cell_name, root)
    cell["name"] = cell_name
    corner = spice.corner(corner_name)
    cell["area_um2"] = lef_area(cell_name, root, build)
    netlist = extracted_netlist(cell_name, root, build)
    ports = subcircuit_ports(netlist, cell_name)
    limit = clock_limit(cell, corner)
    folder = root / build / "char" / f"{cell_name}__{corner_name}"
    if folder.exists():
        shutil.rmtree(folder)
    context = {"cell": cell, "corner": corner, "netlist": netlist, "ports": ports, "folder": folder,
               "clock_slews": axis(limit, SLEW_FRACTIONS), "constraint_slews": axis(limit, CONSTRAINT_FRACTIONS),
               "loads": [load * PF for load in cell["loads_pf"]], "progress": progress, "searches": {}}

    lock = threading.Lock()

    def report(text):
        with lock:
            progress(f"{cell_name} {corner_name}: {text}")

    context["progress"] = report

    def task(name, function, *args):
        result = function(context, *args)
        report(f"{name} done")
        return result

    jobs = {"delay": (delay_tables,), "clock_power": (input_power, "clock"),
            "data_power": (input_power, "data"), "leakage": (leakage,)}
    jobs.update({name: (constraint_table, name) for name in CONSTRAINTS})
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {name: pool.submit(task, name, *job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    figures = {"cell": cell, "corner": corner, "clock_limit": limit, "clock_slews": context["clock_slews"],
               "constraint_slews": context["constraint_slews"], "loads": context["loads"],
               "delay": results["delay"], "clock_power": results["clock_power"],
               "data_power": results["data_power"], "leakage": results["leakage"],
               "constraints": {name: results[name] for name in CONSTRAINTS},
               "searches": context["searches"]}
    return figures


def json_figures(figures):
    cell, corner = figures["cell"], figures["corner"]
    plain = {key: value for key, value in figures.items() if key not in ("cell", "corner")}
    plain["cell"] = cell["name"]
    plain["corner"] = {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    plain["units"] = "seconds, farads, joules and watts"
    return plain


def main(argv=None, root=PROJECT_ROOT):
    parser = argparse.ArgumentParser(prog="python -m knitshift.char",
                                     description="Characterise one flip-flop at one corner into Liberty.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, default=Path("liberty"),
                        help="folder of the Liberty file (default liberty/, CI uses build/liberty)")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    out = args.out if args.out.is_absolute() else root / args.out
    liberty = out / f"{args.cell}__{args.corner}.lib"
    record = root / args.build / "char" / f"{args.cell}__{args.corner}.json"
    written = [liberty, record]
    for path in written:
        path.unlink(missing_ok=True)
    try:
        figures = characterise(args.cell, args.corner, out, root, args.build)
        text = liberty_text(figures)
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps(json_figures(figures), indent=1) + "\n")
        out.mkdir(parents=True, exist_ok=True)
        liberty.write_text(text)
    except (CharError, spice.SimulationError) as error:
        for path in written:
            path.unlink(missing_ok=True)
        print(f"error: {error}", file=sys.stderr)
        return 1
    except BaseException:
        for path in written:
            path.unlink(missing_ok=True)
        raise
    print(f"written {liberty.relative_to(root) if root in liberty.parents else liberty}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
