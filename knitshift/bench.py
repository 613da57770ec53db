"""Sign-off benches of the flip-flops: retention, toggle, clock slope and glitch.

signoff runs `python -m knitshift.bench BENCH` as a [[bench]] command for each corner,
and again at each temperature that a row's `at` names. The bench simulates every cell
of ours in $SIGNOFF_NETLIST with $SIGNOFF_HEADER and prints each figure of a cell as
CELL_FIGURE = VALUE. The kit's cells
in the netlist are the partners of the benches. A cell whose char.toml gives pin
roles or an edge that the benches do not support, or that has no char.toml, is
refused by name. A refused cell, a failed simulation, a missing or garbled value, or
a search that fails at its passing end stops the bench with exit 1 before any figure
is printed. The methods are those of doc/benches.md, and the schematic sizing benches
share the schedules and searches.

Each worker keeps one ngspice process for as long as its runs share a circuit. The
circuit holds its sources with placeholder waves, and each run alters them, so that
the kit's models load once for many runs.
"""

import argparse
import math
import os
import re
import shutil
import sys
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

from knitshift import char, spice
from knitshift.liberty_files import LibertyError, attribute, one_group, read_liberty

PROJECT_ROOT = Path(__file__).resolve().parent.parent

NS = 1e-9
PS = 1e-12

SOURCE_RAMP = 50 * PS
SETTLE = 0.5 * NS
SHORT_PHASE = 2 * NS
OPPOSITE_PHASE = 50 * NS
SHORTEST_HOLD = 1 * NS
LONGEST_HOLD = 1000 * NS

FLIP_FLOP_PINS = {"D", "CLK", "Q", "VDD", "VSS"}
INVERTER_PINS = {"A", "Y", "VDD", "VSS"}
KIT_PREFIX = "sg13g2_"
CLOCK_INVERTER = "sg13g2_inv_4"
LOAD_INVERTER = "sg13g2_inv_1"


class BenchError(Exception):
    pass


class Stopped(BenchError):
    """A search ended because another search of the bench failed."""


# Waveforms

def steps(initial, changes, ramp=SOURCE_RAMP):
    """(time, value) points of a wave starting at initial, stepping at the given times."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value == level:
            continue
        if time <= points[-1][0]:
            raise BenchError(f"waveform steps out of order at {time:.3e} s")
        points.append((time, level))
        points.append((time + ramp, value))
        level = value
    return points


def pwl(initial, changes, ramp=SOURCE_RAMP):
    """PWL continuation lines for a source starting at initial, stepping at the given times."""
    return "\n".join(f"+ {time:.12e} {value:.6g}" for time, value in steps(initial, changes, ramp))


def clock_phases(phases):
    """Edge times of a clock given as (level, duration) phases, starting at 0."""
    edges = []
    time = 0.0
    for level, duration in phases:
        edges.append((time, level))
        time += duration
    return edges, time


def data_wave(initial, changes, vdd):
    return pwl(initial * vdd, [(time, value * vdd) for time, value in changes])


def data_steps(initial, changes, vdd):
    return steps(initial * vdd, [(time, value * vdd) for time, value in changes])


# Searches

class FailsAtStart(BenchError):
    """The search fails already at its passing end."""


def bisect(passes, good, bad, steps, log_scale):
    """Last passing value between good and bad; None if bad passes too."""
    if not passes(good):
        raise FailsAtStart(f"fails already at the passing end of the search ({good:.4g})")
    if passes(bad):
        return None
    for _ in range(steps):
        middle = math.sqrt(good * bad) if log_scale else (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good


# Retention schedule

# Changes 0.5 ns after the opposite level starts and 0.5 ns before it ends meet both
# clock edges, and the others spread over the 50 ns between them.
CHANGE_TIMES = tuple(time * NS for time in (0.5, 5, 15, 30, 45, 49.5))
HOLD_START = "hold"

# A case that loses its state even in the shortest hold of the search
BELOW = "below"


@dataclass(frozen=True)
class RunIn:
    """A clock of equal short levels up to the hold, whose last edge stores a new value."""
    level: float


# Levels of the clock before the hold: half a period at the 2 GHz of the toggle rows,
# and 1 ns. A precharged node that a short level leaves part-way can lose a held
# value sooner than after the 50 ns opposite level.
RUN_IN_LEVELS = (0.25 * NS, 1 * NS)
RUN_IN_CYCLES = 4


def case_name(change):
    if isinstance(change, RunIn):
        return f"run{change.level / NS:g}ns"
    return "dhold" if change == HOLD_START else f"d{change / NS:g}ns"


def retention_schedule(level, value, hold, plain, change=None):
    """Clock phases, D changes, check window, end check time and expected end value.

    The full method holds the opposite level for 50 ns before the hold, and the
    clock-high hold is followed by 50 ns of the low level. Change is the time after
    the opposite level starts at which D changes, or HOLD_START for a change to the
    opposite value 0.5 ns after the hold starts. The plain method holds one level
    with D held.
    """
    other = 1 - value
    if plain:
        if level == "low":
            phases = [(0, SHORT_PHASE), (1, SHORT_PHASE), (0, SHORT_PHASE),
                      (1, SHORT_PHASE), (0, hold), (1, SHORT_PHASE)]
        else:
            phases = [(0, SHORT_PHASE), (1, SHORT_PHASE), (0, SHORT_PHASE),
                      (1, hold), (0, SHORT_PHASE), (1, SHORT_PHASE)]
        edges, stop = clock_phases(phases)
        store, end = edges[3][0], edges[5][0]
        return phases, value, [], (store + SETTLE, end + SETTLE), end + SETTLE, value, stop

    if isinstance(change, RunIn):
        return run_in_schedule(level, value, hold, change.level)
    if change != HOLD_START and not (
            isinstance(change, (int, float)) and SETTLE <= change <= OPPOSITE_PHASE - SETTLE):
        raise BenchError(f"D change time {change!r} is not within the opposite level "
                         f"({SETTLE / NS:g} to {(OPPOSITE_PHASE - SETTLE) / NS:g} ns)")

    # In the low hold the storing edge starts the opposite level. D changes to the
    # opposite value within that level and returns 0.5 ns after the hold starts, so
    # that over all cases the hold sees D at both values.
    if level == "low":
        phases = [(0, SHORT_PHASE), (1, SHORT_PHASE), (0, SHORT_PHASE),
                  (1, OPPOSITE_PHASE), (0, hold), (1, SHORT_PHASE)]
        edges, stop = clock_phases(phases)
        store, start, end = edges[3][0], edges[4][0], edges[5][0]
        d_initial = value
        if change == HOLD_START:
            changes = [(start + SETTLE, other)]
        else:
            changes = [(store + change, other), (start + SETTLE, value)]

    # In the high hold the storing edge ends the opposite level. The cell holds the
    # opposite value through that level, and D changes to the value to be stored.
    else:
        phases = [(0, SHORT_PHASE), (1, SHORT_PHASE), (0, OPPOSITE_PHASE),
                  (1, hold), (0, OPPOSITE_PHASE), (1, SHORT_PHASE)]
        edges, stop = clock_phases(phases)
        before, store, end = edges[2][0], edges[3][0], edges[5][0]
        d_initial = other
        if change == HOLD_START:
            changes = [(before + SETTLE, value), (store + SETTLE, other)]
        else:
            changes = [(before + change, value)]

    # Q must keep the stored value until the next active edge and then take D.
    end_value = changes[-1][1]
    window = (store + SETTLE, end + SETTLE if end_value == value else end)
    return phases, d_initial, changes, window, end + SETTLE, end_value, stop


def run_in_schedule(level, value, hold, short):
    """The retention schedule after a clock of short levels, which stores the opposite value
    until D changes in the high level before the storing edge."""
    if not (isinstance(short, (int, float)) and 0 < short <= SHORT_PHASE):
        raise BenchError(f"run-in level {short!r} is not between 0 and {SHORT_PHASE / NS:g} ns")
    phases = [(0, SHORT_PHASE), (1, SHORT_PHASE)] + [(0, short), (1, short)] * RUN_IN_CYCLES
    if level == "low":
        phases += [(0, hold), (1, SHORT_PHASE)]
    else:
        phases += [(0, short), (1, hold), (0, OPPOSITE_PHASE), (1, SHORT_PHASE)]
    edges, stop = clock_phases(phases)
    store, end = edges[-3][0], edges[-1][0]
    changes = [(store - 1.5 * short, value)]
    return phases, 1 - value, changes, (store + SETTLE, end + SETTLE), end + SETTLE, value, stop


def least_hold_time(times):
    """Least hold time of the cases: BELOW if any case is, None when every case held past the search limit."""
    times = list(times)
    if not times:
        raise BenchError("no retention case to pick the least hold time from")
    # A NaN would make min() depend on the order of the cases.
    for time in times:
        if time is not None and time is not BELOW and not (isinstance(time, (int, float)) and time > 0):
            raise BenchError(f"retention hold time is not a positive number: {time!r}")
    if any(time is BELOW for time in times):
        return BELOW
    finite = [time for time in times if time is not None]
    return min(finite) if finite else None


def rail_distance(value, qmin, qmax, vdd):
    """Largest distance of Q from the rail of the stored value, on either side of it, in percent of VDD."""
    if value not in (0, 1):
        raise BenchError(f"stored value {value!r} is neither 0 nor 1")
    for name, q in (("least", qmin), ("greatest", qmax)):
        if not (isinstance(q, (int, float)) and math.isfinite(q)):
            raise BenchError(f"the {name} Q is not a number: {q!r}")
    if qmin > qmax:
        raise BenchError(f"the least Q {qmin:.6g} V is above the greatest {qmax:.6g} V")
    rail = vdd if value else 0.0
    return 100 * max(0.0, qmax - rail, rail - qmin) / vdd


def worst_glitch(excursions):
    """Greatest excursion of the cases, in percent of VDD."""
    excursions = list(excursions)
    if not excursions:
        raise BenchError("no glitch case to pick the greatest excursion from")
    for excursion in excursions:
        if not (isinstance(excursion, (int, float)) and math.isfinite(excursion)):
            raise BenchError(f"glitch excursion is not a number: {excursion!r}")
    return max(excursions)


# Netlist and decks

@dataclass(frozen=True)
class Setup:
    """What every deck of one bench run shares."""
    netlist: Path
    header: Path
    vdd: float
    folder: Path
    pins: dict
    corner: str = None
    root: Path = PROJECT_ROOT


def subcircuits(netlist):
    """Pins of every subcircuit of a netlist, by name."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            if words[1] in found:
                raise BenchError(f"{netlist}: subcircuit {words[1]} is given twice")
            found[words[1]] = words[2:]
    if not found:
        raise BenchError(f"{netlist}: no subcircuit")
    return found


def check_roles(cell, root=PROJECT_ROOT):
    """Refuse a cell whose cells/CELL/char.toml is missing or gives roles that knitshift.char does not support."""
    try:
        char.read_cell(cell, Path(root))
    except char.CharError as error:
        raise BenchError(f"{cell} is refused: {error}") from None


def flip_flops(pins, root=PROJECT_ROOT):
    """Names of our cells among the subcircuits, each a rising-edge flip-flop that the benches support.

    The kit's cells are partners of the benches. Any other subcircuit is refused by
    name when its char.toml or its pins are not those of a supported flip-flop.
    """
    cells = []
    for name, ports in pins.items():
        if name.startswith(KIT_PREFIX):
            if name in (CLOCK_INVERTER, LOAD_INVERTER) and sorted(ports) != sorted(INVERTER_PINS):
                raise BenchError(f"kit inverter {name} has pins {' '.join(ports)}, "
                                 f"where the benches join {', '.join(sorted(INVERTER_PINS))}")
            continue
        check_roles(name, root)
        if sorted(ports) != sorted(FLIP_FLOP_PINS):
            raise BenchError(f"{name} is refused: its subcircuit has pins {' '.join(ports)}, "
                             f"and the benches support only {', '.join(sorted(FLIP_FLOP_PINS))}")
        cells.append(name)
    if not cells:
        raise BenchError("the netlist holds no flip-flop")
    return sorted(cells)


def header_vdd(header):
    """The supply of the corner, from the header's .param vdd line."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the header: {error}") from None
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{header}: needs exactly one '.param vdd=' line, found {len(found)}")
    try:
        vdd = float(found[0])
    except ValueError:
        raise BenchError(f"{header}: vdd {found[0]!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"{header}: vdd {vdd} is not a positive supply")
    return vdd


def instance(setup, name, cell, nets):
    """An X line for a cell, its pins joined to the given nets by pin name."""
    if cell not in setup.pins:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    return f"{name} {' '.join(nets[pin] for pin in setup.pins[cell])} {cell}"


def flip_flop(setup, cell, load=None):
    lines = [instance(setup, "Xdut", cell, {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss"})]
    if load:
        lines.append(instance(setup, "Xload", load, {"A": "q", "Y": "qb", "VDD": "vdd", "VSS": "vss"}))
    return lines


# Circuits and runs

@dataclass(frozen=True)
class Circuit:
    """The cells and sources of one bench circuit, whose waves each run sets."""
    name: str
    lines: tuple


# Placeholder waves, which each run replaces
def pwl_source(name, net):
    return f"{name} {net} 0 PWL(0 0 1e-9 0)"


def pulse_source(name, net):
    return f"{name} {net} 0 PULSE(0 0 0 1e-10 1e-10 1e-9 2e-9)"


def dc_source(name, net):
    return f"{name} {net} 0 0"


def clocked(setup, cell):
    """The flip-flop with CLK and D driven by PWL sources."""
    lines = [pwl_source("Vclk", "clk"), pwl_source("Vd", "d")] + flip_flop(setup, cell)
    return Circuit(cell, tuple(lines))


def circuit_text(setup, circuit):
    return "\n".join([
        f"* Generated by knitshift.bench: {circuit.name}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        spice.OPTIONS,
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        *circuit.lines,
        ".end",
    ]) + "\n"


# Waves for alter, written as the decks wrote them before: times to 13 digits and volts
# to 6. ngspice may read 1.200000000000e+00 a bit away from 1.2, and the glitch of
# kn_nstspc_dff_2 at typ moved by 0.2% with that bit of the clock's swing.
def number(value, digits):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise BenchError(f"a wave holds {value!r}, which is not a number")
    return format(value, digits)


def pwl_wave(points):
    return ("pwl", [text for time, volts in points for text in (number(time, ".12e"), number(volts, ".6g"))])


def pulse_wave(low, high, delay, rise, fall, width, period):
    return ("pulse", [number(low, ".6g"), number(high, ".6g")]
            + [number(time, ".12e") for time in (delay, rise, fall, width, period)])


def dc_wave(volts):
    return ("dc", number(volts, ".6g"))


# ngspice's alter drops a list of about 1000 values without a word and keeps the old
# wave, so longer lists are refused well below that.
ALTER_VALUES = 500


def alter_line(source, wave):
    """An alter command that gives a source a wave: a list of values, or one value."""
    parameter, values = wave
    if isinstance(values, str):
        return f"alter @{source}[{parameter}] = {values}"
    if not 0 < len(values) <= ALTER_VALUES:
        raise BenchError(f"the {parameter} wave of {source} has {len(values)} values, "
                         f"where alter takes 1 to {ALTER_VALUES}")
    return f"alter @{source}[{parameter}] = [ {' '.join(values)} ]"


class Simulator:
    """The ngspice process of one worker, in a run folder of its own, kept while its runs share a circuit.

    Each run alters the waves of the sources, runs one transient with its measures
    and destroys its vectors, so that memory stays flat over many runs. A fine step,
    where given, caps the time step of every run. No run starts once the event
    stopped, which the workers share, is set.
    """

    def __init__(self, setup, folder, fine_step=None, stopped=None):
        self.setup = setup
        self.fine_step = fine_step
        self.stopped = stopped or threading.Event()
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        try:
            spice.prepare(self.folder)
        except spice.SimulationError as error:
            raise BenchError(str(error)) from None
        self.circuit = None
        self.session = None
        self.sessions = 0

    def __call__(self, circuit, title, waves, stop, step, maxstep, measures):
        """Values of the measures of one transient; maxstep None leaves the step to ngspice's error control."""
        if self.stopped.is_set():
            raise Stopped("stopped, because another search of the bench failed")
        if self.fine_step is not None:
            maxstep = self.fine_step if maxstep is None else min(maxstep, self.fine_step)
        commands = [f"echo {title}"]
        commands += [alter_line(source, wave) for source, wave in waves.items()]
        # Without a maximum step ngspice takes the print step as one, so a run left
        # to the error control gives the whole run.
        commands.append(f"tran {step:.6e} {stop:.12e} 0 {stop if maxstep is None else maxstep:.6e}")
        commands += measures
        commands.append("destroy all")
        expected = [line.split()[2] for line in measures]
        if circuit != self.circuit:
            self.close()
            self.start(circuit)
        try:
            return self.session.measure("\n".join(commands), expected)
        except spice.SimulationError as error:
            self.discard()
            raise BenchError(str(error)) from None

    def start(self, circuit):
        self.sessions += 1
        name = f"{self.sessions:02d}_{circuit.name}"
        try:
            self.session = spice.Session(self.folder, name, circuit_text(self.setup, circuit))
        except spice.SimulationError as error:
            raise BenchError(str(error)) from None
        self.circuit = circuit

    def discard(self):
        """Kill the process after a failed run."""
        session, self.session, self.circuit = self.session, None, None
        if session:
            session.kill()

    def close(self):
        session, self.session, self.circuit = self.session, None, None
        if session:
            try:
                session.close()
            except spice.SimulationError as error:
                raise BenchError(str(error)) from None

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.discard()
        return False


def clock_points(phases, vdd):
    """Points of a straight clock at CLK from (level, duration) phases, with its edges and stop time."""
    edges, stop = clock_phases(phases)
    points = steps(edges[0][1] * vdd, [(time, level * vdd) for time, level in edges[1:]])
    return points, edges, stop


# Retention

def retention_step(hold):
    """Maximum time step of a retention run.

    Leakage moves the floating nodes slowly, so the cap grows with holds beyond 1 us.
    Without a cap the holds of the paper's circuit at fast moved by up to 2%, five
    steps of the search. ngspice's error control let the drifting node be 1 mV off,
    and near its switching point the output inverter made that 16 to 19 mV on Q.
    """
    return max(1 * NS, hold / 1000)


def retention_passes(run, cell, level, value, hold, change):
    vdd = run.setup.vdd
    phases, d_initial, changes, window, end_time, end_value, stop = \
        retention_schedule(level, value, hold, False, change)
    clock, _, _ = clock_points(phases, vdd)
    waves = {"vclk": pwl_wave(clock), "vd": pwl_wave(data_steps(d_initial, changes, vdd))}
    measures = [
        f"meas tran qmin MIN v(q) FROM={window[0]:.12e} TO={window[1]:.12e}",
        f"meas tran qmax MAX v(q) FROM={window[0]:.12e} TO={window[1]:.12e}",
        f"meas tran qend FIND v(q) AT={end_time:.12e}",
    ]
    values = run(clocked(run.setup, cell),
                 f"retention of {cell}, clock {level}, Q = {value}, {case_name(change)}, hold {hold:.4e} s",
                 waves, stop, 5 * PS, retention_step(hold), measures)
    held = values["qmin"] > vdd / 2 if value else values["qmax"] < vdd / 2
    ends = values["qend"] > vdd / 2 if end_value else values["qend"] < vdd / 2
    return held and ends


# A clock-high hold can lose Q in the low level that follows it, so a short high hold
# may fail where a long one passes, as in the paper's circuit. Such holds climb this
# ladder before the limit. A clock-low hold ends at the active edge, and its floating
# nodes only drift, so it tries the limit alone.
RETENTION_LADDER = (SHORTEST_HOLD, 3 * NS)
RETENTION_STEPS = 10


def retention_case(run, cell, level, value, change, limit=LONGEST_HOLD):
    """Longest hold of one case: None when it holds up to the limit, BELOW when it fails the shortest."""
    outcomes = {}

    def passes(hold):
        if hold not in outcomes:
            outcomes[hold] = retention_passes(run, cell, level, value, hold, change)
        return outcomes[hold]

    ladder = [hold for hold in RETENTION_LADDER if hold < limit] if level == "high" else []
    passed = SHORTEST_HOLD
    for hold in ladder + [limit]:
        if not passes(hold):
            break
        passed = hold
    else:
        return None

    # Search below the first hold that failed.
    try:
        return bisect(passes, passed, hold, RETENTION_STEPS, True)
    except FailsAtStart:
        return BELOW


RETENTION_CASES = [(level, value, change) for level in ("low", "high") for value in (0, 1)
                   for change in CHANGE_TIMES + (HOLD_START,) + tuple(RunIn(short) for short in RUN_IN_LEVELS)]


def retention_times(setup, cells, limit=LONGEST_HOLD):
    """Least hold of each cell and clock level over both stored values and every D case."""
    jobs = [(cell,) + case for cell in cells for case in RETENTION_CASES]
    times = parallel(setup, lambda run, job: retention_case(run, *job, limit=limit), jobs)
    return {(cell, level): least_hold_time(time for job, time in zip(jobs, times)
                                           if job[0] == cell and job[1] == level)
            for cell in cells for level in ("low", "high")}


def retention(setup, cells, limit=LONGEST_HOLD):
    """CELL_low_ns and CELL_high_ns in ns, the limit where every case holds up to it."""
    def case(run, job):
        time = retention_case(run, *job, limit=limit)
        if time is BELOW:
            cell, level, value, change = job
            raise BenchError(f"{cell} loses Q = {value} with the clock {level} within "
                             f"{SHORTEST_HOLD / NS:g} ns, the shortest hold of the search ({case_name(change)})")
        return time

    jobs = [(cell,) + case for cell in cells for case in RETENTION_CASES]
    times = parallel(setup, case, jobs)
    figures = {}
    for cell in cells:
        for level in ("low", "high"):
            least = least_hold_time(time for job, time in zip(jobs, times) if job[0] == cell and job[1] == level)
            figures[f"{cell}_{level}_ns"] = limit / NS if least is None else least / NS
    return figures


# Toggle

TOGGLE_SETTLE_CYCLES = 3
TOGGLE_CYCLES = 8
TOGGLE_LOWEST = 1e9
TOGGLE_HIGHEST = 20e9
TOGGLE_STEPS = 8


def inverted_clock(setup):
    """The clock inverter and its source, whose falling edges are the rising edges at CLK."""
    return [pulse_source("Vclkb", "clkb"),
            instance(setup, "Xclock", CLOCK_INVERTER, {"A": "clkb", "Y": "clk", "VDD": "vdd", "VSS": "vss"})]


def inverted_clock_wave(vdd, period, ramp):
    return pulse_wave(vdd, 0, period / 2, ramp, ramp, period / 2 - ramp, period)


def divides_by_two(samples, vdd):
    """Q sampled before each active edge is within 20% of a rail and alternates."""
    levels = []
    for q in samples:
        if q > 0.8 * vdd:
            levels.append(1)
        elif q < 0.2 * vdd:
            levels.append(0)
        else:
            return False
    return all(levels[k] != levels[k + 1] for k in range(len(levels) - 1))


def toggle_passes(run, cell, frequency):
    vdd = run.setup.vdd
    period = 1 / frequency
    samples = [period / 2 + k * period
               for k in range(TOGGLE_SETTLE_CYCLES, TOGGLE_SETTLE_CYCLES + TOGGLE_CYCLES)]
    circuit = Circuit(f"{cell}_divider", tuple(inverted_clock(run.setup) + flip_flop(run.setup, cell) + [
        instance(run.setup, "Xfeedback", CLOCK_INVERTER, {"A": "q", "Y": "d", "VDD": "vdd", "VSS": "vss"})]))
    measures = [f"meas tran q{k} FIND v(q) AT={time:.12e}" for k, time in enumerate(samples)]
    # Stop between clock edges: ngspice stopped with "timestep too small" when
    # the end of the run fell on an edge of the pulse source.
    values = run(circuit, f"toggle of {cell} at {frequency:.6e} Hz",
                 {"vclkb": inverted_clock_wave(vdd, period, period / 10)}, samples[-1] + period / 4,
                 period / 50, None, measures)
    return divides_by_two([values[f"q{k}"] for k in range(TOGGLE_CYCLES)], vdd)


def toggle_cell(run, cell):
    try:
        fmax = bisect(lambda frequency: toggle_passes(run, cell, frequency),
                      TOGGLE_LOWEST, TOGGLE_HIGHEST, TOGGLE_STEPS, True)
    except FailsAtStart:
        raise BenchError(f"{cell} does not divide by two even at {TOGGLE_LOWEST / 1e9:g} GHz") from None
    return TOGGLE_HIGHEST if fmax is None else fmax


def toggle(setup, cells):
    rates = parallel(setup, toggle_cell, cells)
    return {f"{cell}_fmax_ghz": rate / 1e9 for cell, rate in zip(cells, rates)}


# Clock slope

# Stored values: the first cycle sets the state, and each D change time below
# then meets both stored values, once after a repeated value.
SLOPE_PATTERN = [0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 0, 1]
SLOPE_FLAT = 2 * NS
# Times of the D change in the phase after the active edge: in the flat high
# level as fractions of it, and within the falling ramp as fractions of the ramp.
SLOPE_HIGH_FRACTIONS = (0.1, 0.5, 0.9)
SLOPE_RAMP_FRACTIONS = (0.25, 0.5, 0.75)
SLOPE_LEAST = 0.02 * NS
SLOPE_GREATEST = 10 * NS
SLOPE_STEPS = 8
SLEW_PER_RAMP = 0.6


def slope_change(k, ramp):
    """Time of the D change after the end of the k-th rising ramp."""
    choices = [fraction * SLOPE_FLAT for fraction in SLOPE_HIGH_FRACTIONS]
    choices += [SLOPE_FLAT + fraction * ramp for fraction in SLOPE_RAMP_FRACTIONS]
    return choices[(k - 1) % len(choices)]


def slope_schedule(slew):
    """Clock points, D changes and the window of each stored value after the first."""
    ramp = slew / SLEW_PER_RAMP
    clock = [(0.0, 0)]
    changes = []
    rises = []
    time = 0.0
    for k, stored in enumerate(SLOPE_PATTERN):
        changes.append((time + SLOPE_FLAT / 2, stored))
        time += SLOPE_FLAT
        rises.append(time)
        clock += [(time, 0), (time + ramp, 1)]
        if k:
            changes.append((time + ramp + slope_change(k, ramp), 1 - stored))
        else:
            changes.append((time + ramp + SLOPE_FLAT / 2, 1 - stored))
        time += ramp + SLOPE_FLAT
        clock += [(time, 1), (time + ramp, 0)]
        time += ramp
    stop = time + SLOPE_FLAT
    rises.append(stop)

    windows = []
    for k, stored in enumerate(SLOPE_PATTERN):
        if k == 0:
            continue
        begin = rises[k] + ramp + SETTLE
        repeated = k + 1 < len(SLOPE_PATTERN) and SLOPE_PATTERN[k + 1] == stored
        end = min(rises[k + 1] + ramp + SETTLE if repeated else rises[k + 1], stop)
        windows.append((k, stored, begin, end))
    return clock, changes, windows, stop


def slope_levels(run, cell, slew):
    """Each stored value after the first, with Q over its window: the least Q for a 1 and the greatest for a 0."""
    vdd = run.setup.vdd
    clock, changes, windows, stop = slope_schedule(slew)
    waves = {"vclk": pwl_wave([(time, level * vdd) for time, level in clock]),
             "vd": pwl_wave(data_steps(1 - SLOPE_PATTERN[0], changes, vdd))}
    measures = [f"meas tran q{k} {'MIN' if stored else 'MAX'} v(q) FROM={begin:.12e} TO={end:.12e}"
                for k, stored, begin, end in windows]
    values = run(clocked(run.setup, cell), f"clock slope of {cell} at {slew:.6e} s", waves, stop, 5 * PS, None,
                 measures)
    return [(stored, values[f"q{k}"]) for k, stored, _, _ in windows]


def slope_passes(run, cell, slew):
    """Q holds each stored value until the next rising edge, although D changes in the high phase."""
    return all((q > run.setup.vdd / 2) == bool(stored) for stored, q in slope_levels(run, cell, slew))


def slope_cell(run, cell):
    try:
        slew = bisect(lambda slew: slope_passes(run, cell, slew), SLOPE_LEAST, SLOPE_GREATEST, SLOPE_STEPS, True)
    except FailsAtStart:
        raise BenchError(f"{cell} captures wrongly even with a {SLOPE_LEAST / NS:g} ns clock slew") from None
    return SLOPE_GREATEST if slew is None else slew


def liberty_clock_limit(cell, corner, root=PROJECT_ROOT):
    """max_transition on the clock pin in the committed Liberty of the corner, liberty/CELL__CORNER.lib."""
    if not corner:
        raise BenchError("the slope bench needs the corner (--corner or $SIGNOFF_CORNER) "
                         "for the max_transition of each cell")
    path = Path(root) / "liberty" / f"{cell}__{corner}.lib"
    try:
        clock = char.read_cell(cell, Path(root))["clock"]
        library = read_liberty(path, cell)
        unit = attribute(library, "time_unit")
        limit = attribute(one_group(one_group(library, "cell", cell), "pin", clock), "max_transition")
    except (char.CharError, LibertyError) as error:
        raise BenchError(str(error)) from None
    if unit != "1ns":
        raise BenchError(f"{path}: time_unit is {unit!r}, not 1ns")
    if not (isinstance(limit, float) and math.isfinite(limit) and limit > 0):
        raise BenchError(f"{path}: max_transition on {clock} is not a positive number: {limit!r}")
    return limit * NS


def slope(setup, cells):
    """The clock-slope figure of each cell, and that figure over the max_transition on CLK of the corner's Liberty."""
    limits = {cell: liberty_clock_limit(cell, setup.corner, setup.root) for cell in cells}
    slews = parallel(setup, slope_cell, cells)
    figures = {}
    for cell, slew in zip(cells, slews):
        figures[f"{cell}_clk_slew_ns"] = slew / NS
        figures[f"{cell}_clk_slew_ratio"] = slew / limits[cell]
    return figures


# Glitch

GLITCH_CYCLES = 6
GLITCH_SKIPPED_CYCLES = 2
GLITCH_FLAT = 1 * NS
LIMITS = PROJECT_ROOT / "signoff" / "knitshift.limits.toml"


def row_limit(cell, row, limits=LIMITS):
    """The minimum of one spec row of a cell in the locked limits."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the spec rows from {limits}: {error}") from None
    found = [entry.get("min") for entry in data.get("spec", []) if entry.get("name") == f"{cell}_{row}"]
    if len(found) != 1 or not isinstance(found[0], (int, float)) or not found[0] > 0:
        raise BenchError(f"{limits}: no single positive minimum for the row {cell}_{row}")
    return float(found[0])


def glitch_run(run, cell, value, sharp, rate, slew):
    """Largest excursion of Q from its stored rail on either side in percent of VDD, D held at the stored value."""
    vdd = run.setup.vdd
    if sharp:
        period = 1 / rate
        lines = inverted_clock(run.setup)
        waves = {"vclkb": inverted_clock_wave(vdd, period, period / 10)}
        start = GLITCH_SKIPPED_CYCLES * period + period / 2
        stop = GLITCH_CYCLES * period + period / 4
        step = period / 100
    else:
        ramp = slew / SLEW_PER_RAMP
        points = [(0.0, 0.0)]
        time = 0.0
        for _ in range(GLITCH_CYCLES):
            time += GLITCH_FLAT
            points += [(time, 0.0), (time + ramp, vdd)]
            time += ramp + GLITCH_FLAT
            points += [(time, vdd), (time + ramp, 0.0)]
            time += ramp
        start = GLITCH_SKIPPED_CYCLES * 2 * (GLITCH_FLAT + ramp)
        stop = time + GLITCH_FLAT
        lines = [pwl_source("Vclk", "clk")]
        waves = {"vclk": pwl_wave(points)}
        step = 5 * PS
    circuit = Circuit(f"{cell}_{'sharp' if sharp else 'slow'}_clock",
                      tuple(lines + [dc_source("Vd", "d")] + flip_flop(run.setup, cell, load=LOAD_INVERTER)))
    waves["vd"] = dc_wave(value * vdd)
    measures = [f"meas tran qmin MIN v(q) FROM={start:.12e} TO={stop:.12e}",
                f"meas tran qmax MAX v(q) FROM={start:.12e} TO={stop:.12e}"]
    edges = "sharp edges" if sharp else f"{slew / NS:g} ns edges"
    # The excursion is the peak of Q over the time points. Without the cap ngspice's own
    # steps found it up to 0.25 mV lower than with it, on kn_tspc_dff_2 at slow.
    values = run(circuit, f"glitch of {cell}, Q = {value}, {edges}", waves, stop, step, 10 * PS, measures)
    return rail_distance(value, values["qmin"], values["qmax"], vdd)


def clock_max_transition(cell, corner, root=PROJECT_ROOT):
    """The cell's max_transition on CLK at the corner, as knitshift.char writes it."""
    if not corner:
        raise BenchError("the glitch bench needs the corner (--corner or $SIGNOFF_CORNER) "
                         "for the max_transition of each cell")
    try:
        return char.clock_limit(char.read_cell(cell, Path(root)), spice.corner(corner))
    except (char.CharError, spice.SimulationError) as error:
        raise BenchError(str(error)) from None


def glitch_cell(run, cell, limits=LIMITS):
    """Greatest excursion over both stored values, sharp edges at the toggle row's rate, and
    slow edges at the clock-slope row's transition and at the cell's max_transition."""
    rate = row_limit(cell, "toggle", limits) * 1e9
    slews = sorted({row_limit(cell, "clock_slope", limits) * NS,
                    clock_max_transition(cell, run.setup.corner, run.setup.root)})
    runs = [(value, True, None) for value in (0, 1)] + [(value, False, slew) for value in (0, 1) for slew in slews]
    return worst_glitch(glitch_run(run, cell, value, sharp, rate, slew) for value, sharp, slew in runs)


def glitch(setup, cells):
    excursions = parallel(setup, glitch_cell, cells)
    return {f"{cell}_excursion_pct": excursion for cell, excursion in zip(cells, excursions)}


# Command

BENCHES = {"retention": retention, "toggle": toggle, "slope": slope, "glitch": glitch}
# A Q that never leaves its rail is a glitch of 0.
ZERO_FIGURES = {"glitch"}


def parallel(setup, work, jobs):
    """Results of work(run, job) for each job, in order; the first error stops the other jobs.

    At most spice.workers() workers take the jobs in turn, each with a Simulator in a
    folder of its own. A worker keeps its ngspice process while the circuit stays the
    same, so jobs that share a circuit should be next to each other.
    """
    jobs = list(jobs)
    results = [None] * len(jobs)
    errors = []
    queue = iter(range(len(jobs)))
    lock = threading.Lock()
    stopped = threading.Event()

    def next_job():
        with lock:
            return next(queue, None)

    def worker(number):
        try:
            with Simulator(setup, setup.folder / f"worker{number}", stopped=stopped) as run:
                while (index := next_job()) is not None:
                    results[index] = work(run, jobs[index])
        except BaseException as error:
            stopped.set()
            errors.append(error)

    threads = [threading.Thread(target=worker, args=(number,))
               for number in range(min(spice.workers(), len(jobs)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    # Report the error that stopped the others, not one of the stops.
    failures = [error for error in errors if not isinstance(error, Stopped)]
    failures += [error for error in errors if isinstance(error, Stopped)]
    if failures:
        raise failures[0]
    return results


def setup_from(netlist, header, folder, corner=None, root=PROJECT_ROOT):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    pins = subcircuits(netlist)
    return Setup(Path(netlist).resolve(), Path(header).resolve(), header_vdd(header), Path(folder).resolve(), pins,
                 corner, Path(root).resolve())


def figure_lines(figures, zero=False):
    """CELL_FIGURE = VALUE lines; each value must be positive, or zero where zero is a figure."""
    lines = []
    for name, value in figures.items():
        if not (isinstance(value, float) and math.isfinite(value) and (value > 0 or zero and value == 0)):
            raise BenchError(f"{name} is not a {'positive number or zero' if zero else 'positive number'}: "
                             f"{value!r}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cells to simulate (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and vdd (default $SIGNOFF_HEADER)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner of the header, for the max_transition that the slope and glitch benches "
                             "read (default $SIGNOFF_CORNER)")
    parser.add_argument("--root", default=PROJECT_ROOT, type=Path,
                        help="folder whose cells/CELL/char.toml give the pin roles (default this checkout)")
    args = parser.parse_args(argv)
    for option in ("netlist", "header", "folder"):
        if not getattr(args, option):
            print(f"error: no --{option} and no $SIGNOFF_{option.upper().replace('FOLDER', 'DIR')}",
                  file=sys.stderr)
            return 2

    try:
        setup = setup_from(args.netlist, args.header, Path(args.folder) / args.bench, args.corner, args.root)
        cells = flip_flops(setup.pins, setup.root)
        lines = figure_lines(BENCHES[args.bench](setup, cells), args.bench in ZERO_FIGURES)
    except BenchError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
