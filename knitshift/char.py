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
# D slews and clock slews of each setup and hold table. All bend most at small slews,
# hold bends with the clock slew as CLK to Q does, and setup for a rising D turns
# sharply along the D slews. doc/benches.md gives the choice.
CONSTRAINT_DATA_FRACTIONS = (0.016, 0.12, 0.45, 1.0)
SETUP_CLOCK_FRACTIONS = (0.016, 0.2, 0.55, 1.0)
CONSTRAINT_FRACTIONS = {
    "setup_rise": ((0.016, 0.03, 0.05, 0.08, 0.16, 0.25, 0.4, 0.55, 0.75, 1.0), SETUP_CLOCK_FRACTIONS),
    "setup_fall": (CONSTRAINT_DATA_FRACTIONS, SETUP_CLOCK_FRACTIONS),
    "hold_rise": (CONSTRAINT_DATA_FRACTIONS, SLEW_FRACTIONS),
    "hold_fall": (CONSTRAINT_DATA_FRACTIONS, SLEW_FRACTIONS),
}
PULSE_FRACTIONS = (0.016, 0.16, 1.0)

# Time step. ngspice's error control at the tolerances of spice.OPTIONS sets the step,
# and the corners of each source are its only breakpoints. The maximum steps only keep
# the quiet levels sampled, but for REFERENCE_STEP, which doc/benches.md explains.
DELAY_STEP = 0.1 * NS
QUIET_STEP = 5 * NS
HOLD_QUIET_STEP = 0.5 * NS
REFERENCE_STEP = 10 * PS
CHECK_MARGIN = 10 * PS

# Hold searches force a step of at most EDGE_STEP from BEFORE_CHANGE before the D
# change to AFTER_CHANGE after it, by breakpoints of tick sources. doc/benches.md gives
# the reason.
EDGE_STEP = 20 * PS
BEFORE_CHANGE = 0.2 * NS
AFTER_CHANGE = 1 * NS
TICK_SOURCES = 16
TICKS_PER_SOURCE = 200

# Constraint searches
FOLLOWING_LEVEL = 50 * NS
# A setup or hold copy's clock then falls at the table's slew and stays low this long,
# where the next rising edge samples Q, because a slow falling edge can still lose a
# capture that the level kept.
FOLLOWING_LOW = 5 * NS
PUSH_OUT = 1.10
BRACKET = 500 * PS
PULSE_FIRST = 100 * PS
FIRST_STEP = 40 * PS
SEEDED_STEP = 20 * PS
SEARCH_RUNS = 6
MOST_COPIES = 12
RESOLUTION = 0.5 * PS

# Every copy of a search has stored the opposite value and settled by this time, and
# its sources change nothing before it but in that store.
PRESET_END = 4.5 * NS

# A D from another flip-flop takes its value early in the clock-high level. A hold copy
# takes the captured value this long after the ramp of the edge before, or 0.3 ns into
# the clock-low level before the edge.
EARLY_TAKE = 0.6 * NS

# A search seeded from one neighbour spreads its first offsets by this share of the
# change in the ramps between the two points as well.
SEED_SPREAD = 0.1

# Offsets either side of an estimate lie this share of RESOLUTION apart, so that a
# pair that straddles the failure point ends the search.
CLOSE = 0.9

# A push-out under 0.5% is too close to the noise of the time step to steer the estimate.
SMALLEST_PUSH_OUT = 0.005

# Leakage is read at the operating point from the node voltages this long after the
# last clock edge, as signoff's own leakage deck does. Where the held state's transient
# gives the figure, over the last 0.5 ns, a hold ten times longer, over ten times that
# window, must give a second figure within a factor of 1.5. Nodes that the operating
# point moves by more than a tenth of VDD are recorded.
LEAKAGE_AFTER_EDGE = 2 * NS
LEAKAGE_WINDOW = 0.5 * NS
LEAKAGE_HELD = 0.1
LONGER_HOLD = 10
LEAKAGE_AGREEMENT = 1.5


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
    pins = (data["clock"], data["data"], data["output"])
    if pins != ("CLK", "D", "Q"):
        raise CharError(f"{path}: {cell} has clock, data and output pins {', '.join(map(str, pins))}; "
                        f"only a flip-flop with CLK, D and Q is characterised")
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

    def pwl(self, stop, start=0.0):
        """PWL list from start on, with start as its time 0; the wave must be level at start.

        The list holds its last level to 1 ns past the stop, unless its last edge ends later.
        """
        tail = stop + 1 * NS
        points = self.points + ([(tail, self.level * self.vdd)] if tail > self.points[-1][0] else [])
        if start > 0:
            before = [(time, value) for time, value in points if time <= start]
            after = [(time, value) for time, value in points if time > start]
            if before[-1][1] != after[0][1]:
                raise CharError(f"source changes across {start / NS:g} ns, where the run starts from the preset state")
            points = [(0.0, before[-1][1])] + [(time - start, value) for time, value in after]
        return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


# Runs

class Table:
    """One ngspice process that runs the transients of a table, one after another.

    It holds a circuit for each number of copies of the cell that a run has needed,
    each copy with its own clock, D and load. A run selects the circuit, alters the
    sources and loads of its copies, runs one transient and writes the waves with
    wrdata, so that the models load once for the whole table.

    Where every run of a table begins with the same preset, the preset runs once and
    its node voltages at its end become the .ic lines of every circuit. Each run then
    starts there, from the operating point with those nodes held, and its waves are
    read on the preset's time axis.
    """

    def __init__(self, context, name, preset=None, ticks=False):
        self.context, self.name, self.ticks = context, name, ticks
        self.cell, self.corner = context["cell"], context["corner"]
        self.fine_step = context.get("fine_step")
        self.folder = context["folder"] / name
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.preset = preset
        self.state = None
        self.session = None
        self.circuits = []
        self.count = 0

    def circuit(self, copies, state):
        """Netlist of the cell in a number of copies, from the preset state or not, and the saved vectors."""
        cell = self.cell
        title = f"{self.name} with {copies} copies{' from the preset state' if state else ''}:"
        lines = [f"* {title} {cell['name']} at {self.corner.name}, generated by knitshift.char",
                 spice.header(self.corner, [self.context["netlist"]]).rstrip(), spice.OPTIONS,
                 f"vvdd vdd 0 {self.corner.vdd:g}", "vvss vss 0 0"]
        if self.ticks:
            for tick in range(TICK_SOURCES):
                lines += [f"vtick{tick} tick{tick} 0 pwl(0 0 1 0)", f"rtick{tick} tick{tick} 0 1meg"]
        saved = ["i(vvdd)"]
        for copy in range(copies):
            nodes = {cell["clock"]: f"clk{copy}", cell["data"]: f"d{copy}",
                     cell["output"]: f"q{copy}", "VDD": "vdd", "VSS": "vss"}
            missing = [port for port in self.context["ports"] if port not in nodes]
            if missing:
                raise CharError(f"{cell['name']}: port {', '.join(missing)} is not driven by the bench")
            lines += [f"x{copy} {' '.join(nodes[port] for port in self.context['ports'])} {cell['name']}",
                      f"vclk{copy} clk{copy} 0 pwl(0 0 1 0)",
                      f"vd{copy} d{copy} 0 pwl(0 0 1 0)",
                      f"cq{copy} q{copy} 0 1f"]
            if state:
                lines += [f".ic v({node.format(copy=copy)})={value}" for node, value in self.state]
            saved += [f"v(clk{copy})", f"v(d{copy})", f"v(q{copy})", f"i(vclk{copy})", f"i(vd{copy})"]
        return title, "\n".join(lines + [".end"]) + "\n", saved

    def select(self, copies, state):
        """Make the circuit of this many copies the current one, loading it first if needed."""
        title, text, saved = self.circuit(copies, state)
        key = (copies, state)
        try:
            if self.session is None:
                spice.prepare(self.folder)
                self.session = spice.Session(self.folder, f"{self.name}_{len(self.circuits)}", text)
                self.session.command("set wr_singlescale\nset wr_vecnames\noption numdgt=12")
            elif key not in self.circuits:
                (self.folder / f"{self.name}_{len(self.circuits)}.cir").write_text(text)
                self.session.command(f"source {self.name}_{len(self.circuits)}.cir")
            if key not in self.circuits:
                self.circuits.insert(0, key)
            # ngspice numbers the circuits from the one loaded last.
            output = self.session.command(f"setcirc {self.circuits.index(key) + 1}")
        except spice.SimulationError as error:
            raise CharError(str(error)) from None
        if title not in output:
            raise CharError(f"{self.folder}: setcirc did not select the circuit '{title}'")
        return saved

    def run_preset(self):
        """Run the preset once and keep its node voltages at its end, by node with the copy left open."""
        clock, data, load, end = self.preset
        self.state = []
        waves = self.transient([(clock, data, load)], end, QUIET_STEP, 0.0, False, nodes=True)
        for node, value in read_nodes(self.folder / f"{self.name}_run{self.count - 1}.nodes").items():
            if node in ("clk0", "d0", "q0"):
                self.state.append((node[:-1] + "{copy}", value))
            elif node.startswith("x0."):
                self.state.append(("x{copy}." + node[3:], value))
        return waves

    def run(self, copies, stop, max_step, nodes=False, whole=False, windows=()):
        """Waves of one transient; copies: (clock wave, D wave, load) for each copy of the cell.

        A whole run starts at time 0 even where the table has a preset.
        """
        if not copies:
            raise CharError(f"a run of {self.name} needs at least one copy")
        if self.preset is None or whole:
            return self.transient(copies, stop, max_step, 0.0, False, nodes, windows)
        clock, data, load, end = self.preset
        if self.state is None:
            self.run_preset()
        for copy_clock, copy_data, copy_load in copies:
            if not (prefix(copy_clock, end) == prefix(clock, end) and prefix(copy_data, end) == prefix(data, end)
                    and copy_load == load):
                raise CharError(f"a run of {self.name} does not begin with the table's preset")
        return self.transient(copies, stop, max_step, end, True, nodes, windows)

    def transient(self, copies, stop, max_step, start, state, nodes, windows=()):
        saved = self.select(len(copies), state)
        if self.fine_step is not None:
            max_step = min(max_step, self.fine_step)
        path = f"{self.name}_run{self.count}"
        self.count += 1
        lines = []
        if self.ticks:
            shifted = [(max(begin - start, 0.0), end - start) for begin, end in windows if end > start]
            for tick, values in enumerate(tick_lists(shifted, stop - start)):
                lines.append(f"alter @vtick{tick}[pwl] = [ {values} ]")
        elif windows:
            raise CharError(f"a run of {self.name} has windows of short steps but no tick sources")
        for copy, (clock, data, load) in enumerate(copies):
            lines.append(f"alter @vclk{copy}[pwl] = [ {clock.pwl(stop, start)} ]")
            lines.append(f"alter @vd{copy}[pwl] = [ {data.pwl(stop, start)} ]")
            lines.append(f"alter cq{copy} = {load:.6e}")
        lines.append(f"tran {min(max_step, 1 * PS):.3e} {stop - start:.6e} 0 {max_step:.3e}")
        lines.append(f"wrdata {path}.txt {' '.join(saved)}")
        if nodes:
            lines.append(f"wrnodev {path}.nodes")
        lines.append("destroy all")
        try:
            self.session.command("\n".join(lines))
        except spice.SimulationError as error:
            raise CharError(str(error)) from None
        waves = read_waves(self.folder / f"{path}.txt", len(copies))
        waves["time"] = [time + start for time in waves["time"]]
        times = waves["time"]
        if times[-1] < stop * (1 - 1e-6):
            raise CharError(f"{self.folder / path}.txt ends at {times[-1] / NS:.3f} ns, before {stop / NS:.3f} ns")
        for begin, end in merged(windows):
            inside = [time for time in times if max(begin, start) <= time <= min(end, stop)]
            gaps = [later - earlier for earlier, later in zip(inside, inside[1:])]
            if end > start and (not gaps or max(gaps) > EDGE_STEP * 1.001):
                raise CharError(f"{self.folder / path}.txt: the time step exceeds {EDGE_STEP / PS:g} ps "
                                f"between {begin / NS:.3f} and {end / NS:.3f} ns")
        return waves

    def nodes_path(self, index):
        return self.folder / f"{self.name}_run{index}.nodes"

    def close(self):
        if self.session is not None:
            try:
                self.session.close()
            except spice.SimulationError as error:
                raise CharError(str(error)) from None

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        elif self.session is not None:
            self.session.kill()
        return False


def prefix(wave, end):
    """The corners of a wave up to a time."""
    return [point for point in wave.points if point[0] <= end]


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
    """PWL lists with a corner every EDGE_STEP over the windows, TICKS_PER_SOURCE corners to a list.

    ngspice's alter drops a list of more than about 1000 values without a message, so
    the corners are spread over TICK_SOURCES short lists.
    """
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


def hold_window(data):
    """The window of short steps of a hold copy, around its D change after the capturing edge."""
    change_start, change_end = data.points[-2][0], data.points[-1][0]
    return (change_start - BEFORE_CHANGE, change_end + AFTER_CHANGE)


def read_waves(path, copies):
    """Columns of one run's wrdata file by name."""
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
    runs = []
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
            runs.append(([(clock, data, load)], stop,
                         (slew, load, rise_start, rise_time, fall_start, second_start, second_time, stop)))

    with Table(context, "delay") as table:
        waves_list = [table.run(copies, stop, DELAY_STEP) for copies, stop, _ in runs]
    plan = [item for _, _, item in runs]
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
    runs = []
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
            runs.append(([(clock, data, context["loads"][0])], stop, (level, measured, window)))

    with Table(context, pin) as table:
        waves_list = [table.run(copies, stop, DELAY_STEP) for copies, stop, _ in runs]
    plan = [item for _, _, item in runs]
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
    """Bracketed search for the least passing offset of one table point, in at most SEARCH_RUNS runs.

    The offset grows towards safety: setup time, hold time or pulse width. The first
    run tries the seed and the seed less and plus a spread. Until both a passing and a
    failing offset are known, each run steps on, up to the bracket's ends, so that a
    point outside the bracket is found and refused. Then each run tries offsets close
    either side of the limit interpolated on 1 / (push-out - 1), or splits the bracket
    evenly where the runs left need it. The search ends when a passing and a failing
    offset lie within RESOLUTION. A cell may pass again below a failing offset, so the
    constraint is the least offset above which every run passed.
    """

    def __init__(self, label, low, high, seed, spread):
        if not (low < high and spread > 0):
            raise CharError(f"{label}: bracket {low / PS:g} to {high / PS:g} ps with spread {spread / PS:g} ps "
                            f"is empty")
        self.label = label
        self.low, self.high = low, high
        # A seed outside the bracket is moved to its nearer end.
        self.seed = min(max(seed, low), high)
        self.spread = spread
        self.samples = []
        self.runs = 0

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
        return passing is not None and failing is not None and passing - failing <= RESOLUTION

    def next_offsets(self):
        """Offsets of the next run, each inside the bracket."""
        self.runs += 1
        if not self.samples:
            return self.inside([self.seed - self.spread, self.seed, self.seed + self.spread])
        passing, failing = self.passing(), self.failing()
        if passing is None:
            if failing >= self.high:
                raise CharError(f"{self.label}: fails at {self.high / PS:g} ps, the passing end of the bracket")
            return self.inside(self.stepped(failing, 1))
        if failing is None:
            if passing <= self.low:
                raise CharError(f"{self.label}: passes at {self.low / PS:g} ps, the failing end of the bracket")
            return self.inside(self.stepped(passing, -1))

        # Two offsets close either side of the estimate, so that straddling it ends the
        # search, where the runs left could still close the bracket if both missed.
        # Otherwise the bracket is split evenly into as many parts as the runs left need,
        # or as many as a run can take. Where even that cannot close it in the last run,
        # those offsets surround the estimate as closely as a straddle needs.
        left = SEARCH_RUNS - self.runs + 1
        guess = self.estimate(failing, passing)
        half = CLOSE * RESOLUTION / 2
        if guess is not None:
            guess = min(max(guess, failing + half), passing - half)
            worst = max(guess - half - failing, passing - guess - half)
            pair = self.new([guess - half, guess + half], failing, passing)
            if len(pair) == 2 and parts(worst, left - 1) is not None:
                return pair
        count = parts(passing - failing, left)
        if count is None and guess is not None and left == 1:
            comb = [guess + 2 * half * (k - (MOST_COPIES - 1) / 2) for k in range(MOST_COPIES)]
            return self.new(comb, failing, passing)
        count = count or MOST_COPIES
        return [failing + (passing - failing) * k / (count + 1) for k in range(1, count + 1)]

    def new(self, offsets, failing, passing):
        """The offsets strictly inside the bracket that no run has tried."""
        tried = {offset for offset, _ in self.samples}
        return [offset for offset in offsets if failing < offset < passing and offset not in tried]

    def estimate(self, failing, passing=None):
        """The offset where 1 / (push-out - 1) reaches its limit, or None.

        Inside a bracket, the estimate interpolates between the samples at its ends,
        or through three samples where that lands inside the bracket too. Beyond the
        samples, it extrapolates through the two nearest the limit. Without two
        push-outs, as where a late loss of Q decides the point, there is none.
        """
        target = 1 / (PUSH_OUT - 1)
        known = {offset: 1 / (result["push_out"] - 1) for offset, result in self.samples
                 if result["right"] and result["push_out"] is not None
                 and result["push_out"] - 1 >= SMALLEST_PUSH_OUT
                 and not (result["passes"] and failing is not None and offset < failing)}
        nearest = []
        for offset, value in sorted(known.items(), key=lambda item: abs(item[1] - target)):
            if all(value != other for _, other in nearest):
                nearest.append((offset, value))
        if passing is None:
            return interpolate(nearest[:2], target) if len(nearest) >= 2 else None
        if failing in known and passing in known and known[failing] != known[passing]:
            guess = interpolate([(failing, known[failing]), (passing, known[passing])], target)
            if len(nearest) >= 3:
                closer = interpolate(nearest[:3], target)
                if failing < closer < passing:
                    guess = closer
            return guess
        if len(nearest) >= 2:
            guess = interpolate(nearest[:3], target)
            if failing < guess < passing:
                return guess
        return None

    def stepped(self, end, sense):
        """Three offsets beyond the end of the samples: about the limit that the push-out
        extrapolates to, where it lies ahead, or at one, two and three steps, where the
        step is the spread and doubles with each run that stepped before."""
        guess = self.estimate(None)
        if guess is not None and sense * (guess - end) > self.spread:
            width = sense * (guess - end) / 4
            return [guess - width, guess, guess + width]
        step = self.spread * 2 ** (self.runs - 2)
        return [end + sense * step * growth for growth in (1, 2, 3)]

    def inside(self, offsets):
        return sorted({min(max(offset, self.low), self.high) for offset in offsets})

    def result(self):
        if not self.converged():
            runs = "; ".join(f"{offset / PS:.2f} ps {'passes' if result['passes'] else 'fails'}"
                             + ("" if result["push_out"] is None else f" at {result['push_out']:.4f}")
                             for offset, result in self.samples)
            raise CharError(f"{self.label}: undecided after {SEARCH_RUNS} runs, offsets in their order "
                            f"with the push-out: {runs}")
        return self.passing()


def parts(width, runs):
    """Least number of offsets a run must take so that this many runs of as many close a
    bracket of this width to RESOLUTION; 0 for a closed bracket, None beyond MOST_COPIES."""
    if width <= RESOLUTION:
        return 0
    # Parts a little under RESOLUTION keep rounding from leaving the bracket just open.
    for count in range(1, MOST_COPIES + 1):
        if runs > 0 and (count + 1) ** runs * 0.999 * RESOLUTION >= width:
            return count
    return None


def interpolate(points, target):
    """Offset at the target value through two or three (offset, value) points, in offset as a function of value."""
    total = 0.0
    for k, (offset, value) in enumerate(points):
        weight = 1.0
        for j, (_, other) in enumerate(points):
            if j != k:
                weight *= (target - other) / (value - other)
        total += weight * offset
    return total


def holds_q(waves, copy, vdd, rising, checks):
    """Whether Q of one copy is on the captured side of VDD/2 at every check time."""
    ends = [value_at(waves["time"], waves[f"v(q{copy})"], check) for check in checks]
    return all(end > vdd / 2 if rising else end < vdd / 2 for end in ends)


def judge(waves, copy, vdd, edge_time, rising, checks, reference):
    """Pass or fail of one copy, with Q read at each check time and its push-out over the reference delay."""
    right = holds_q(waves, copy, vdd, rising, checks)
    edge = output_edge(waves, copy, vdd, edge_time, rising)
    push_out = None if edge is None else edge["delay"] / reference
    return {"passes": right and push_out is not None and push_out <= PUSH_OUT,
            "right": right, "push_out": push_out}


def constraint_copy(context, kind, captured, data_slew, clock_slew, offset, early=False):
    """Clock and D of one copy, with the time of its capturing edge and the check times.

    Each copy first stores the opposite value, so that the capturing edge moves Q.
    Offset None gives the reference: D changed long before the edge or long after
    it, or a long pulse. Q is checked at the end of the level that follows, and in a
    setup or hold copy also at the end of the clock-low level after it. In a hold
    copy D takes the captured value in the clock-low level before the edge, or early
    in the clock-high level before that.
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
        high_end = edge_start + clock_ramp + FOLLOWING_LEVEL
        clock.edge(high_end, clock_slew)
        checks = (high_end, high_end + clock_ramp + FOLLOWING_LOW)
        if kind == "setup":
            change = 3.3 * NS if offset is None else edge_time - offset - data_ramp / 2
            data.edge(change, data_slew)
        else:
            data.edge(1 * NS + PRESET_SLEW * RAMP_PER_SLEW + EARLY_TAKE if early else 3.3 * NS, PRESET_SLEW)
            data.edge(edge_time + (5 * NS if offset is None else offset) - data_ramp / 2, data_slew)

    elif kind == "pulse_high":
        clock.edge(3 * NS, PRESET_SLEW)
        data.edge(3.3 * NS, PRESET_SLEW)
        edge_start = 5 * NS
        width = 3 * NS if offset is None else offset
        edge_time = clock.pulse(edge_start, width, clock_slew)
        checks = (edge_start + clock_ramp + width + FOLLOWING_LEVEL,)

    elif kind == "pulse_low":
        data.edge(2 * NS, PRESET_SLEW)
        edge_start = 5 * NS
        width = 3 * NS if offset is None else offset
        edge_time = clock.pulse(edge_start, width, clock_slew) + width
        checks = (edge_start + clock_ramp + width + FOLLOWING_LEVEL,)

    else:
        raise CharError(f"unknown constraint kind {kind!r}")
    return clock, data, edge_time, checks


CONSTRAINTS = {
    # table: kind, captured value, longest first
    "hold_fall": ("hold", 1),
    "hold_rise": ("hold", 0),
    "setup_fall": ("setup", 0),
    "setup_rise": ("setup", 1),
    "pulse_high_q1": ("pulse_high", 1),
    "pulse_high_q0": ("pulse_high", 0),
    "pulse_low_q1": ("pulse_low", 1),
    "pulse_low_q0": ("pulse_low", 0),
}


def greater(first, second):
    """The greater of two tables at each point, which serves both of their cases."""
    if len(first) != len(second) or any(len(row) != len(other) for row, other in zip(first, second)):
        raise CharError("two tables of one constraint differ in shape")
    return [[max(a, b) for a, b in zip(row, other)] for row, other in zip(first, second)]


def table_points(kind, data_slews, clock_slews):
    """Points of a table in their search order, each with the finished neighbours that seed it.

    Setup and hold points are (D slew, clock slew), by rows of one D slew. A point seeds
    from the one before it in its row, the first of a row from the one above, and a
    point with both and the one diagonally above also takes the plane through the three.
    A pulse-width table is one row over the clock slews.
    """
    if kind in ("setup", "hold"):
        grid = [(row, column) for row in range(len(data_slews)) for column in range(len(clock_slews))]
        points = [(data_slews[row], clock_slews[column]) for row, column in grid]
    else:
        grid = [(0, column) for column in range(len(clock_slews))]
        points = [(PRESET_SLEW, slew) for slew in clock_slews]
    index = {place: number for number, place in enumerate(grid)}
    neighbours = []
    for row, column in grid:
        left, above, corner = (row, column - 1), (row - 1, column), (row - 1, column - 1)
        if left in index and above in index:
            neighbours.append((index[left], index[above], index[corner]))
        elif left in index:
            neighbours.append((index[left],))
        elif above in index:
            neighbours.append((index[above],))
        else:
            neighbours.append(())
    return points, neighbours


def seed_of(neighbours, values):
    """The seed of a point from its finished neighbours: the one, or the plane through three."""
    if len(neighbours) == 3:
        left, above, corner = (values[number] for number in neighbours)
        return left + above - corner
    return values[neighbours[0]]


def constraint_table(context, name):
    """One setup, hold or pulse-width table, searched point by point in one ngspice process.

    A hold table is searched with D taking the captured value early in the clock-high
    level before the edge, and then held against D taking it in the clock-low level.
    """
    kind, _ = CONSTRAINTS[name]
    if kind in ("setup", "hold"):
        data_slews, clock_slews = context["constraint_slews"][name]
    else:
        data_slews, clock_slews = [PRESET_SLEW], context["pulse_slews"]
    points, neighbours = table_points(kind, data_slews, clock_slews)
    values = constraint_points(context, name, points, neighbours)
    if kind == "hold":
        values = held_after_a_late_change(context, name, points, values)
    return reshape(values, len(data_slews), len(clock_slews))


def constraint_points(context, name, points, neighbours, seeds=None, early=None, reference_slew=None):
    """The constraint of each (D slew, clock slew) point, searched one after another in one ngspice process.

    A point starts from its finished neighbours, or from its seed where seeds are given.
    A hold copy takes the captured value early in the clock-high level before the edge,
    or with early False in the clock-low level. The reference captures take the least
    D slew of the points, or reference_slew where given.
    """
    kind, captured = CONSTRAINTS[name]
    early = kind == "hold" if early is None else early
    if reference_slew is None:
        reference_slew = min(data_slew for data_slew, _ in points)
    slews = sorted({slew for point in points for slew in point})
    load = context["loads"][0]
    values, searches = [None] * len(points), [None] * len(points)

    # Every copy of a search stores the opposite value the same way before PRESET_END.
    clock, data, _, _ = constraint_copy(context, kind, captured, min(slews), min(slews),
                                        0.0 if kind in ("setup", "hold") else PULSE_FIRST, early)
    with Table(context, name if seeds is None else f"{name}_seeded", (clock, data, load, PRESET_END),
               ticks=kind == "hold") as table:
        references = reference_delays(context, table, name, sorted({clock_slew for _, clock_slew in points}),
                                      reference_slew, early)

        for index, ((data_slew, clock_slew), finished) in enumerate(zip(points, neighbours)):
            label = f"{name} at D slew {data_slew / NS:g} ns, CLK slew {clock_slew / NS:g} ns"
            clock_ramp = clock_slew * RAMP_PER_SLEW
            # Slow edges move the failure point by up to half of each ramp, so the bracket grows by as much.
            if kind in ("setup", "hold"):
                widening = (data_slew + clock_slew) * RAMP_PER_SLEW / 2
                low, high, first, spread = -BRACKET - widening, BRACKET + widening, 0.0, FIRST_STEP + widening / 10
            else:
                # A pulse shorter than its ramps never reaches the rail, so the bracket takes a whole ramp.
                low, high, first, spread = 0.0, BRACKET + clock_ramp, PULSE_FIRST, FIRST_STEP + clock_ramp / 10
            # The plane through three neighbours predicts far better than one neighbour.
            if seeds is not None:
                search = Search(label, low, high, seeds[index], SEEDED_STEP)
            elif len(finished) == 3:
                search = Search(label, low, high, seed_of(finished, values), SEEDED_STEP)
            elif finished:
                change = (abs(data_slew - points[finished[0]][0])
                          + abs(clock_slew - points[finished[0]][1])) * RAMP_PER_SLEW
                search = Search(label, low, high, seed_of(finished, values), SEEDED_STEP + SEED_SPREAD * change)
            else:
                search = Search(label, low, high, first, spread)
            while not search.converged() and search.runs < SEARCH_RUNS:
                offsets = search.next_offsets()
                made = [constraint_copy(context, kind, captured, data_slew, clock_slew, offset, early)
                        for offset in offsets]
                for offset, outcome in zip(offsets, judged_copies(context, table, name, made,
                                                                  [clock_slew] * len(made), references)):
                    search.record(offset, outcome)
            values[index] = search.result()
            searches[index] = search

    record = f"{name}{'_seeded' if seeds is not None else ''}{'' if early or kind != 'hold' else '_late'}"
    context["progress"](f"{record}: {len(points)} points, {sum(search.runs for search in searches)} runs")
    context["searches"][record] = [
        {"point": search.label, "seed": search.seed, "reference_delay": references[clock_slew],
         "runs": [{"offset": offset, "passes": result["passes"], "push_out": result["push_out"]}
                  for offset, result in search.samples]}
        for search, (_, clock_slew) in zip(searches, points)]
    return values


def reference_delays(context, table, name, clock_slews, data_slew, early):
    """CLK to Q of the reference capture at each clock slew, with D settled long before or after the edge.

    The delay comes from a short run at REFERENCE_STEP, because the error control alone
    missed it by 0.3 ps at slow clock edges, where no D change near the edge put
    breakpoints, and Q at the end of the following level from a whole run.
    """
    kind, captured = CONSTRAINTS[name]
    vdd, load, rising = context["corner"].vdd, context["loads"][0], captured == 1
    references = {}
    for first in range(0, len(clock_slews), MOST_COPIES):
        chosen = clock_slews[first:first + MOST_COPIES]
        made = [constraint_copy(context, kind, captured, data_slew, clock_slew, None, early)
                for clock_slew in chosen]
        copies = [(clock, data, load) for clock, data, _, _ in made]
        settled = max(edge_time for _, _, edge_time, _ in made) + max(chosen) * RAMP_PER_SLEW + SETTLE
        short = table.run(copies, settled, REFERENCE_STEP, whole=True)
        whole = table.run(copies, max(copy[3][-1] for copy in made) + CHECK_MARGIN, QUIET_STEP, whole=True)
        for copy, (clock_slew, (_, _, edge_time, checks)) in enumerate(zip(chosen, made)):
            reference = output_edge(short, copy, vdd, edge_time, rising)
            if reference is None or not holds_q(whole, copy, vdd, rising, checks):
                raise CharError(f"{name} at CLK slew {clock_slew / NS:g} ns: the reference capture fails")
            references[clock_slew] = reference["delay"]
    return references


def judged_copies(context, table, name, made, clock_slews, references):
    """Pass or fail of each copy of one run, each against the reference of its clock slew."""
    kind, captured = CONSTRAINTS[name]
    vdd, load, rising = context["corner"].vdd, context["loads"][0], captured == 1
    windows = [hold_window(data) for _, data, _, _ in made] if kind == "hold" else []
    quiet = HOLD_QUIET_STEP if kind == "hold" else QUIET_STEP
    waves = table.run([(clock, data, load) for clock, data, _, _ in made],
                      max(copy[3][-1] for copy in made) + CHECK_MARGIN, quiet, windows=windows)
    return [judge(waves, copy, vdd, edge_time, rising, checks, references[clock_slew])
            for copy, ((_, _, edge_time, checks), clock_slew) in enumerate(zip(made, clock_slews))]


def held_after_a_late_change(context, name, points, values):
    """Hold of each point that also serves a D taken in the clock-low level: the greater of the two.

    Each point is tried in that history at its hold and RESOLUTION above it, in one run
    of two copies from that history's preset. A point that passes at its hold keeps it,
    one that passes only above takes that offset, and one that fails both is searched
    again in that history from there.
    """
    kind, captured = CONSTRAINTS[name]
    load = context["loads"][0]
    slews = sorted({slew for point in points for slew in point})
    clock, data, _, _ = constraint_copy(context, kind, captured, min(slews), min(slews), 0.0, False)
    outcomes = {}
    with Table(context, f"{name}_late", (clock, data, load, PRESET_END), ticks=True) as table:
        references = reference_delays(context, table, name, sorted({clock_slew for _, clock_slew in points}),
                                      min(data_slew for data_slew, _ in points), False)
        for index, ((data_slew, clock_slew), value) in enumerate(zip(points, values)):
            offsets = (value, value + RESOLUTION)
            made = [constraint_copy(context, kind, captured, data_slew, clock_slew, offset, False)
                    for offset in offsets]
            for offset, outcome in zip(offsets, judged_copies(context, table, name, made, [clock_slew] * 2,
                                                              references)):
                outcomes[index, offset] = outcome

    held, again = list(values), []
    for index, value in enumerate(values):
        if not outcomes[index, value]["passes"]:
            if outcomes[index, value + RESOLUTION]["passes"]:
                held[index] = value + RESOLUTION
            else:
                again.append(index)
    if again:
        searched = constraint_points(context, name, [points[index] for index in again], [()] * len(again),
                                     seeds=[values[index] + RESOLUTION for index in again], early=False,
                                     reference_slew=min(data_slew for data_slew, _ in points))
        for index, value in zip(again, searched):
            held[index] = max(values[index], value)

    context["progress"](f"{name}: {len(again)} of {len(points)} points searched again after a late D change")
    context["searches"][f"{name}_late_check"] = [
        {"point": f"{name} at D slew {data_slew / NS:g} ns, CLK slew {clock_slew / NS:g} ns",
         "tried": [{"offset": offset, "passes": outcomes[index, offset]["passes"]}
                   for offset in (values[index], values[index] + RESOLUTION)], "hold": held[index]}
        for index, (data_slew, clock_slew) in enumerate(points)]
    return held


# Leakage

LEAKAGE_STATES = [(clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]


def read_nodes(path):
    """Node voltages of a wrnodev file by node name; every line must read."""
    if not path.is_file():
        raise CharError(f"{path} was not written")
    voltages = {}
    for line in path.read_text().splitlines():
        words = line.replace("=", " ").split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 3 or words[0] != ".ic" or not (words[1].startswith("v(") and words[1].endswith(")")):
            raise CharError(f"{path}: cannot read the line {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise CharError(f"{path}: cannot read the line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CharError(f"{path}: cannot read the line {line.strip()!r}")
        voltages[words[1][2:-1]] = value
    if not any(node.startswith("x0.") for node in voltages) or "q0" not in voltages:
        raise CharError(f"{path} holds no node voltages of the cell")
    return voltages


def moved_nodes(held, solved, vdd):
    """Nodes of the cell that the operating point moves more than LEAKAGE_HELD x VDD from their held voltage."""
    moved = []
    for node, voltage in held.items():
        if not (node.startswith("x0.") or node == "q0"):
            continue
        if node not in solved:
            raise CharError(f"the operating point gives no voltage for node {node}")
        if abs(solved[node] - voltage) > LEAKAGE_HELD * vdd:
            moved.append({"node": node[3:] if node.startswith("x0.") else "Q", "held_v": voltage,
                          "operating_point_v": solved[node]})
    return sorted(moved, key=lambda entry: -abs(entry["operating_point_v"] - entry["held_v"]))


def held_power(waves, levels, vdd, begin, end):
    """Mean power from the supply and the clock and D sources between two times."""
    power = -vdd * integral(waves["time"], waves["i(vvdd)"], begin, end)
    for source, level in zip(("i(vclk0)", "i(vd0)"), levels):
        power -= level * vdd * integral(waves["time"], waves[source], begin, end)
    return power / (end - begin)


def leakage_disagreements(states, factor=LEAKAGE_AGREEMENT):
    """Crossover states whose figure and longer hold lie further apart than the factor."""
    missed = []
    for state in states:
        if state["method"] != "transient, crossover at the operating point":
            continue
        if "longer_power_w" not in state:
            name = when_text(("CLK", "D", "Q"), (state["clock"], state["data"], state["stored"]))
            raise CharError(f"leakage state {name} has no figure of the longer hold")
        if not agrees(state["power_w"], state["longer_power_w"], factor):
            missed.append(state)
    return missed


def agrees(first, second, factor):
    """Whether two positive figures lie within a factor of each other."""
    if not (math.isfinite(first) and math.isfinite(second)) or first <= 0 or second <= 0:
        return False
    return max(first, second) / min(first, second) <= factor


def leakage_waves(clock_level, data_level, stored, vdd):
    clock, data = Wave(vdd), Wave(vdd, stored)
    edge = clock.edge(1 * NS, PRESET_SLEW)
    if not clock_level:
        edge = clock.edge(3 * NS, PRESET_SLEW)
    if data_level != stored:
        data.edge(edge + 0.5 * NS, PRESET_SLEW)
    return clock, data, edge


def leakage(context):
    """Leakage of each clock level, D and stored value, held after an edge.

    The node voltages 2 ns after the last edge seed an operating point, as in
    signoff's own leakage deck, and its power is the figure where it keeps Q and
    draws no more than the held state. Where it loses Q, or draws more because a
    floating node settled mid-rail, the figure is the transient's mean power over
    the last 0.5 ns before that time, and the same state held ten times longer
    gives a second figure.
    """
    corner, vdd = context["corner"], context["corner"].vdd
    cell = context["cell"]
    load = context["loads"][0]
    held = []
    with Table(context, "leakage") as table:
        for clock_level, data_level, stored in LEAKAGE_STATES:
            clock, data, edge = leakage_waves(clock_level, data_level, stored, vdd)
            stop = edge + LEAKAGE_AFTER_EDGE
            waves = table.run([(clock, data, load)], stop, DELAY_STEP, nodes=True)
            power = held_power(waves, (clock_level, data_level), vdd, stop - LEAKAGE_WINDOW, stop)
            held.append({"edge": edge, "power": power, "nodes": read_nodes(table.nodes_path(table.count - 1))})
        folder = table.folder

        # Operating point of each state in a deck of its own, seeded from its transient.
        # One deck for all eight let a state that needed gmin or source stepping move
        # the solutions of the others.
        nodes = {cell["clock"]: "clk0", cell["data"]: "d0", cell["output"]: "q0", "VDD": "vdd", "VSS": "vss"}
        values, solved = {}, {}
        for index, (clock_level, data_level, stored) in enumerate(LEAKAGE_STATES):
            name = f"operating_point_{index}"
            lines = [f"* leakage: {cell['name']} at {corner.name}, state {index}, generated by knitshift.char",
                     spice.header(corner, [context["netlist"]]).rstrip(), spice.OPTIONS,
                     f"x0 {' '.join(nodes[port] for port in context['ports'])} {cell['name']}",
                     f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
                     f"vclk0 clk0 0 {clock_level * vdd:g}", f"vd0 d0 0 {data_level * vdd:g}"]
            lines += [f".nodeset v({node})={voltage:.9g}" for node, voltage in held[index]["nodes"].items()
                      if node.startswith("x0.") or node == "q0"]
            lines += [".control", "op", f"wrnodev {name}.nodes",
                      f"let leakage_{index} = -{vdd:g}*i(vvdd) - {clock_level * vdd:g}*i(vclk0)"
                      f" - {data_level * vdd:g}*i(vd0)", f"print leakage_{index}", "quit", ".endc", ".end"]
            try:
                values.update(spice.run(folder, name, "\n".join(lines) + "\n", [f"leakage_{index}"]))
            except spice.SimulationError as error:
                raise CharError(str(error)) from None
            solved[index] = read_nodes(folder / f"{name}.nodes")

        result = []
        for index, (clock_level, data_level, stored) in enumerate(LEAKAGE_STATES):
            state = held[index]
            moved = moved_nodes(state["nodes"], solved[index], vdd)
            entry = {"clock": clock_level, "data": data_level, "stored": stored,
                     "operating_point_power_w": values[f"leakage_{index}"], "transient_power_w": state["power"],
                     "moved": moved}
            kept = all(node["node"] != "Q" for node in moved)
            # An operating point that draws more than the held state has let a floating node
            # settle where both stacks of a gate conduct.
            crossover = values[f"leakage_{index}"] > state["power"]
            if kept and not crossover:
                entry.update(power_w=values[f"leakage_{index}"], method="operating point")
            else:
                clock, data, edge = leakage_waves(clock_level, data_level, stored, vdd)
                stop = edge + LONGER_HOLD * LEAKAGE_AFTER_EDGE
                waves = table.run([(clock, data, load)], stop, DELAY_STEP)
                method = "transient, crossover at the operating point" if kept else \
                    "transient, state lost at the operating point"
                entry.update(power_w=state["power"], method=method,
                             longer_power_w=held_power(waves, (clock_level, data_level), vdd,
                                                       stop - LONGER_HOLD * LEAKAGE_WINDOW, stop))
            result.append(entry)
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
    slews, loads, pulse_slews = figures["clock_slews"], figures["loads"], figures["pulse_slews"]
    constraint_slews = figures["constraint_slews"]
    slew_axis, load_axis, pulse_axis = (slews, NS), (loads, PF), (pulse_slews, NS)
    delay = f"delay_{len(slews)}x{len(loads)}"
    power = f"power_{len(slews)}x{len(loads)}"
    passive = f"passive_power_{len(slews)}"
    # One template for each shape of the setup and hold tables, whose own indexes follow in each table
    template_of = {name: f"constraint_{len(data_slews)}x{len(clock_slews)}"
                   for name, (data_slews, clock_slews) in constraint_slews.items()}
    templates = {}
    for table_name, template in template_of.items():
        templates.setdefault(template, constraint_slews[table_name])
    pulse = f"pulse_width_{len(pulse_slews)}"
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
    ]
    for template, (data_slews, clock_slews) in templates.items():
        lines += [f"  lu_table_template ({template}) {{",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f'    index_1 ("{format_numbers(data_slews, NS)}");',
                  f'    index_2 ("{format_numbers(clock_slews, NS)}");',
                  "  }"]
    lines += [
        f"  lu_table_template ({pulse}) {{",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{format_numbers(pulse_slews, NS)}");',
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
    high = greater(constraints["pulse_high_q1"], constraints["pulse_high_q0"])
    low = greater(constraints["pulse_low_q1"], constraints["pulse_low_q0"])
    lines += table_lines("rise_constraint", pulse, high, NS, pulse_axis)
    lines += table_lines("fall_constraint", pulse, low, NS, pulse_axis)
    lines.append("      }")
    for level in (0, 1):
        lines += power_lines(when_text([data, output], [level, level]), clock_power[level], passive, slew_axis)
    lines.append("    }")

    # Data
    data_power = figures["data_power"]
    lines += [f"    pin ({data}) {{", '      direction : "input";', '      nextstate_type : "data";']
    lines += capacitance_lines(data_power, corner.vdd)
    lines.append(f"      max_transition : {max(data[-1] for data, _ in constraint_slews.values()) / NS:.6g};")
    for kind in ("setup", "hold"):
        lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {kind}_rising;"]
        for group, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            data_slews, clock_slews = constraint_slews[f"{kind}_{edge}"]
            lines += table_lines(group, template_of[f"{kind}_{edge}"], constraints[f"{kind}_{edge}"], NS,
                                 (data_slews, NS), (clock_slews, NS))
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
    extracted = extracted_netlist(cell_name, root, build)
    limit = clock_limit(cell, corner)
    folder = root / build / "char" / f"{cell_name}__{corner_name}"
    if folder.exists():
        shutil.rmtree(folder)

    # Every table reads this copy, because a table loads its circuits as its runs need
    # them, and a new extraction may rewrite build/extracted in the meantime.
    folder.mkdir(parents=True)
    netlist = folder / extracted.name
    shutil.copyfile(extracted, netlist)
    ports = subcircuit_ports(netlist, cell_name)
    context = {"cell": cell, "corner": corner, "netlist": netlist, "ports": ports, "folder": folder,
               "clock_slews": axis(limit, SLEW_FRACTIONS), "pulse_slews": axis(limit, PULSE_FRACTIONS),
               "constraint_slews": {name: (axis(limit, data), axis(limit, clock))
                                    for name, (data, clock) in CONSTRAINT_FRACTIONS.items()},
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

    # The longest tables first, so that the workers finish together.
    jobs = {name: (constraint_table, name) for name in CONSTRAINTS}
    jobs.update({"delay": (delay_tables,), "clock_power": (input_power, "clock"),
                 "data_power": (input_power, "data"), "leakage": (leakage,)})
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {name: pool.submit(task, name, *job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    figures = {"cell": cell, "corner": corner, "clock_limit": limit, "clock_slews": context["clock_slews"],
               "constraint_slews": context["constraint_slews"], "pulse_slews": context["pulse_slews"],
               "loads": context["loads"],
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
