"""Comparison of our flip-flops' Liberty with the kit's sg13g2_dfrbpq_1.

Every figure is read from the Liberty that knitshift.char wrote for a cell and
corner, and from the kit's Liberty of the same corner read in place, at one
input slew and one load. The tables are interpolated, and clamped only where
the slew or load lies outside a table, which the output then notes.

Liberty is read with liberty-parser through knitshift.liberty_files.
"""

import argparse
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

from knitshift.liberty_files import (LibertyError, attribute, interpolate, name_of, one_group, plain_value, read_liberty,
                                     table, timings)

# Points of the kit's own index grid
SLEW_NS = 0.0966
LOAD_PF = 0.0234

CELLS = ("kn_tspc_dff_1", "kn_tspc_dff_2", "kn_nstspc_dff_1", "kn_nstspc_dff_2")
KIT_CELL = "sg13g2_dfrbpq_1"
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
CORNERS = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C",
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
}
CLOCK, DATA, OUTPUT = "CLK", "D", "Q"

# Clock internal power for D = 0 and D = 1, each with Q equal to D
OUR_CLOCK_STATES = ("!D&!Q", "D&Q")
KIT_CLOCK_STATES = ("(!D * RESET_B * !Q)", "(D * RESET_B * Q)")

# Template variables and the coordinate each is read at
VARIABLES = {
    "input_net_transition": "slew",
    "input_transition_time": "slew",
    "constrained_pin_transition": "slew",
    "related_pin_transition": "slew",
    "total_output_net_capacitance": "load",
}

ROWS = (
    ("clock_to_q_rise", "CLK to Q, Q rising", "ps"),
    ("clock_to_q_fall", "CLK to Q, Q falling", "ps"),
    ("setup_rise", "setup, D rising", "ps"),
    ("setup_fall", "setup, D falling", "ps"),
    ("hold_rise", "hold, D rising", "ps"),
    ("hold_fall", "hold, D falling", "ps"),
    ("clock_capacitance", "CLK capacitance", "fF"),
    ("clock_energy_0", "clock energy per cycle, D = 0", "fJ"),
    ("clock_energy_1", "clock energy per cycle, D = 1", "fJ"),
    ("leakage", "leakage, cell_leakage_power", "pW"),
    ("leakage_least", "leakage, least state", "pW"),
    ("leakage_greatest", "leakage, greatest state", "pW"),
)

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
UNIT = re.compile(r"(\d+(?:\.\d*)?)\s*([fpnum]?)")


class CompareError(Exception):
    """A Liberty file lacks a figure or does not match the other corner's."""


@dataclass
class Figures:
    """One cell's figures in ps, fF, fJ and pW, with the leakage states that bound it."""

    path: Path
    cell: str
    voltage: float
    temperature: float
    values: dict = field(default_factory=dict)
    least_state: str = ""
    greatest_state: str = ""
    notes: list = field(default_factory=list)


# Units

def _scale(text, base, where):
    text = str(text).strip()
    match = UNIT.fullmatch(text[:-len(base)]) if text.endswith(base) else None
    if not match:
        raise CompareError(f"{where}: unit {text!r} is not a number and a prefix of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def units(library):
    """Seconds, farads, joules and watts of one unit of the library's time, load, table energy and leakage."""
    where = library.where
    try:
        time = _scale(attribute(library, "time_unit"), "s", where)
        voltage = _scale(attribute(library, "voltage_unit"), "V", where)
        leakage = _scale(attribute(library, "leakage_power_unit"), "W", where)
    except LibertyError as error:
        raise CompareError(str(error)) from None
    load = library.get_attributes("capacitive_load_unit")
    if len(load) != 1 or not isinstance(load[0], list) or len(load[0]) != 2 \
            or not isinstance(plain_value(load[0][0]), float):
        raise CompareError(f"{where}: library has no capacitive_load_unit of a number and a unit")
    capacitance = plain_value(load[0][0]) * _scale(f"1{name_of(load[0][1]).lower()}", "f", where)

    # Internal power tables hold energy in load units times voltage units squared
    return {"time": time, "capacitance": capacitance, "energy": capacitance * voltage ** 2, "leakage": leakage}


# Figures

def _number(group, name, where):
    try:
        value = attribute(group, name)
    except LibertyError as error:
        raise CompareError(f"{where}: {error}") from None
    if not isinstance(value, float):
        raise CompareError(f"{where}: {name} is {value!r}, not a number")
    return value


def _one(found, where):
    if not found:
        raise CompareError(f"{where}: not found")
    if len(found) > 1:
        raise CompareError(f"{where}: found {len(found)} times")
    return found[0]


class _Reader:
    def __init__(self, path, cell_name):
        self.path = Path(path)
        try:
            library = read_liberty(path, cell_name)
            self.cell = one_group(library, "cell", cell_name)
        except LibertyError as error:
            raise CompareError(str(error)) from None
        self.scale = units(library)
        self.coordinates = {"slew": SLEW_NS * 1e-9 / self.scale["time"],
                            "load": LOAD_PF * 1e-12 / self.scale["capacitance"]}
        try:
            conditions = (float(attribute(library, "nom_voltage")), float(attribute(library, "nom_temperature")))
        except (LibertyError, ValueError) as error:
            raise CompareError(f"{self.path}: nominal voltage and temperature not read: {error}") from None
        self.figures = Figures(self.path, cell_name, *conditions)

    def where(self, pin=None, group=None):
        text = f"{self.path}: cell {self.figures.cell}"
        if pin is not None:
            text += f", pin {pin}"
        if group is not None:
            text += f", {group}"
        return text

    def pin(self, name):
        try:
            return one_group(self.cell, "pin", name)
        except LibertyError as error:
            raise CompareError(f"{self.where(name)}: {error}") from None

    def timing(self, pin_name, kind):
        where = self.where(pin_name, f"{kind} timing from {CLOCK}")
        found = timings(self.pin(pin_name), kind, CLOCK)
        return _one(found, where), where

    def value(self, parent, kind, where, scale):
        """A table of parent at the slew and load, in the unit that scale gives."""
        where = f"{where}, {kind}"
        try:
            lookup_table = table(parent, kind)
        except LibertyError as error:
            raise CompareError(f"{where}: {error}") from None
        coordinates = []
        for variable, index in zip(lookup_table.variables, (lookup_table.index_1, lookup_table.index_2)):
            if variable not in VARIABLES:
                raise CompareError(f"{where}: template {lookup_table.template} has variable {variable}, "
                                   f"which is neither a slew nor a load")
            coordinate = self.coordinates[VARIABLES[variable]]
            tolerance = 1e-9 * max(abs(index[0]), abs(index[-1]))
            if coordinate < index[0] - tolerance or coordinate > index[-1] + tolerance:
                self.figures.notes.append(f"{where} is read at its edge, because {variable} {coordinate:g} "
                                          f"lies outside {index[0]:g} to {index[-1]:g}.")
            coordinates.append(coordinate)
        try:
            return interpolate(lookup_table, *coordinates) * scale
        except LibertyError as error:
            raise CompareError(f"{where}: {error}") from None

    def clock_energy(self, when):
        where = self.where(CLOCK, f'internal_power when "{when}"')
        wanted = when.replace(" ", "")
        found = [group for group in self.pin(CLOCK).get_groups("internal_power")
                 if str(attribute(group, "when", "")).replace(" ", "") == wanted]
        group = _one(found, where)
        scale = self.scale["energy"] / 1e-15
        return self.value(group, "rise_power", where, scale) + self.value(group, "fall_power", where, scale)

    def leakage(self):
        scale = self.scale["leakage"] / 1e-12
        values = self.figures.values
        values["leakage"] = _number(self.cell, "cell_leakage_power", self.where()) * scale
        states = []
        for group in self.cell.get_groups("leakage_power"):
            when = str(attribute(group, "when", "no when"))
            where = self.where(group=f'leakage_power when "{when}"')
            states.append((_number(group, "value", where) * scale, when))
        if not states:
            raise CompareError(f"{self.where()}: no leakage_power state")
        least = min(states, key=lambda state: state[0])
        greatest = max(states, key=lambda state: state[0])
        values["leakage_least"], self.figures.least_state = least
        values["leakage_greatest"], self.figures.greatest_state = greatest


def read_figures(path, cell_name, clock_states):
    """The figures of one cell; clock_states are the `when` texts of D = 0 and D = 1."""
    reader = _Reader(path, cell_name)
    values = reader.figures.values
    picoseconds = reader.scale["time"] / 1e-12

    timing, where = reader.timing(OUTPUT, "rising_edge")
    values["clock_to_q_rise"] = reader.value(timing, "cell_rise", where, picoseconds)
    values["clock_to_q_fall"] = reader.value(timing, "cell_fall", where, picoseconds)

    for kind, name in (("setup_rising", "setup"), ("hold_rising", "hold")):
        timing, where = reader.timing(DATA, kind)
        values[f"{name}_rise"] = reader.value(timing, "rise_constraint", where, picoseconds)
        values[f"{name}_fall"] = reader.value(timing, "fall_constraint", where, picoseconds)

    values["clock_capacitance"] = _number(reader.pin(CLOCK), "capacitance",
                                          reader.where(CLOCK)) * reader.scale["capacitance"] / 1e-15
    for level, when in enumerate(clock_states):
        values[f"clock_energy_{level}"] = reader.clock_energy(when)

    reader.leakage()
    return reader.figures


# Report

def figure_text(value, digits=4):
    """value to the given significant digits, without an exponent."""
    if value == 0:
        return "0"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, places)
    return f"{rounded:.{max(places, 0)}f}"


def corner_table(corner, kit, ours):
    """The Markdown of one corner, checked for equal voltage and temperature."""
    for figures in ours:
        if (figures.voltage, figures.temperature) != (kit.voltage, kit.temperature):
            raise CompareError(f"{figures.path} is at {figures.voltage:g} V and {figures.temperature:g} C, "
                               f"but {kit.path} at {kit.voltage:g} V and {kit.temperature:g} C")

    lines = [f"### {corner}, {kit.voltage:g} V, {kit.temperature:g} C", "",
             "| figure | unit | " + " | ".join([KIT_CELL] + [figures.cell for figures in ours]) + " |",
             "|---|---|" + "---|" * (len(ours) + 1)]
    for key, label, unit in ROWS:
        kit_value = kit.values[key]
        cells = [figure_text(kit_value)]
        for figures in ours:
            ratio = figure_text(figures.values[key] / kit_value, 3) if kit_value else "none, kit figure 0"
            cells.append(f"{figure_text(figures.values[key])} ({ratio})")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    for label, attribute in (("least leakage state", "least_state"), ("greatest leakage state", "greatest_state")):
        lines.append(f"| {label} | | " + " | ".join(getattr(figures, attribute) for figures in [kit] + ours) + " |")
    lines.append("")

    for figures in [kit] + ours:
        for note in figures.notes:
            lines += [f"Note that {note}", ""]
    return lines


def report(command, liberty_dir, cells, kit_dir, kit_label=None):
    """The whole Markdown output, its first line naming the command and the files."""
    liberty_dir, kit_dir = Path(liberty_dir), Path(kit_dir)
    tables = []
    for corner, kit_name in CORNERS.items():
        kit = read_figures(kit_dir / f"{kit_name}.lib", KIT_CELL, KIT_CLOCK_STATES)
        ours = [read_figures(liberty_dir / f"{cell}__{corner}.lib", cell, OUR_CLOCK_STATES) for cell in cells]
        tables += corner_table(corner, kit, ours)

    ours = ", ".join(f"{cell}__{corner}.lib" for corner in CORNERS for cell in cells)
    kits = ", ".join(f"{name}.lib" for name in CORNERS.values())
    head = [f"Made by `{command}` from {ours} in {liberty_dir} and {kits} in {kit_label or kit_dir}.", "",
            f"Every figure is read at an input slew of {SLEW_NS:g} ns and a load of {LOAD_PF:g} pF. "
            f"Each of ours is followed by its ratio to {KIT_CELL}'s in brackets.", ""]
    return "\n".join(head + tables)


def main(argv=None):
    arguments_given = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m knitshift.compare",
                                     description=f"Compare our flip-flops' Liberty with the kit's {KIT_CELL}.")
    parser.add_argument("--liberty-dir", type=Path, required=True, help="folder of CELL__CORNER.lib")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--kit-dir", type=Path,
                        help=f"folder of the kit's stdcell Liberty (default: $PDK_ROOT/{KIT_LIBERTY})")
    arguments = parser.parse_args(arguments_given)

    kit_dir, kit_label = arguments.kit_dir, None
    if kit_dir is None:
        if not os.environ.get("PDK_ROOT"):
            print("error: PDK_ROOT is not set, and no --kit-dir is given", file=sys.stderr)
            return 1
        kit_dir, kit_label = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY, f"$PDK_ROOT/{KIT_LIBERTY}"
    command = shlex.join(["python", "-m", "knitshift.compare"] + list(arguments_given))
    try:
        text = report(command, arguments.liberty_dir, arguments.cells, kit_dir, kit_label)
    except (CompareError, LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
