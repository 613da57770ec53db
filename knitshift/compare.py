"""Comparison of our flip-flops' Liberty with the kit's sg13g2_dfrbpq_1.

Every figure is read from the Liberty that knitshift.char wrote for a cell and
corner, and from the kit's Liberty of the same corner read in place, at one
input slew and one load. The tables are interpolated, and clamped only where
the slew or load lies outside a table, which the output then notes.

Liberty is parsed by liberty-parser. The functions under Liberty below find groups
and attributes in its tree with messages that name the file and the group, and
read lookup tables as floats; knitshift.views reads the Verilog model with them.
"""

import argparse
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParser, LibertyParserError
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString, NameBitSelection, WithUnit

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


# Liberty

class LibertyError(Exception):
    """A Liberty file is missing, cannot be parsed or lacks what was asked of it."""


_REQUIRED = object()

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CONTINUATION = re.compile(r"\\[ \t\r]*\n")

# Groups whose child groups are tables, named in messages by kind alone, because their
# argument is only the template
TABLE_PARENTS = ("timing", "internal_power")


@dataclass
class Table:
    """A lookup table in floats.

    values[i][j] belongs to index_1[i] and index_2[j]. A one-dimensional table
    has one row over index_1, and a scalar one a single value.
    """

    kind: str
    template: str
    variables: list
    index_1: list
    index_2: list
    values: list
    where: str

    def value_range(self):
        flat = [value for row in self.values for value in row]
        return min(flat), max(flat)


def _parse(text, path, cell=None):
    """The library group of a Liberty text, with every group given the place that messages name.

    liberty-parser keeps no file name, line or parent, so each group it returns is given
    `where` and `library` here. With cell given, the other cells are skipped.
    """
    names = []

    def wanted(name):
        names.append(name_of(name))
        return cell is None or name_of(name) == cell

    parser = LibertyParser()
    parser.set_cell_name_filter(wanted)
    try:
        groups = parser.parse_multi_liberty(text)
    except LibertyParserError as error:
        raise LibertyError(f"{path}: liberty-parser cannot read it: {_parse_failure(error)}") from None
    if len(groups) != 1:
        raise LibertyError(f"{path} holds {len(groups)} top-level groups, not one library")
    library = groups[0]
    if library.group_name != "library":
        raise LibertyError(f"{path}: file starts with {library.group_name!r}, not a library group")
    library.cell_names = names
    _place(library, library, str(path))
    return library


def _parse_failure(error):
    inner = getattr(error, "e", error)
    if isinstance(inner, UnexpectedEndOfFile) or isinstance(inner, UnexpectedToken) and not inner.actual:
        reason = "the file ends early"
    elif isinstance(inner, UnexpectedToken):
        found = inner.actual if isinstance(inner.actual, str) else "".join(inner.actual)
        expected = inner.expected if isinstance(inner.expected, str) else repr("".join(inner.expected))
        reason = f"expected {expected}, found {found!r}"
    else:
        reason = str(inner) or type(inner).__name__

    # The lexer reads a token ahead, so the fault may lie a line or more before this one
    if hasattr(error, "line_num"):
        reason += f" near line {error.line_num + 1}"
    return reason


def name_of(argument):
    """An argument of a group or complex attribute as text, a quoted one without its quotes."""
    return argument.value if isinstance(argument, EscapedString) else str(argument)


def _label(group, parent):
    kind = group.group_name
    if kind == "timing":
        return f"{timing_type(group)} timing from {attribute(group, 'related_pin', 'no related pin')}"
    if "when" in group:
        return f'{kind} when "{attribute(group, "when")}"'
    if parent.group_name in TABLE_PARENTS or not group.args:
        return kind
    return f"{kind} {', '.join(name_of(argument) for argument in group.args)}"


def _place(group, library, where):
    """Set where and library on the group and those below it; refuse a simple attribute given twice."""
    group.where = where
    group.library = library
    seen = set()
    for item in group.attributes:
        if not isinstance(item.value, list):
            if item.name in seen:
                raise LibertyError(f"{where} has {item.name} twice")
            seen.add(item.name)
    separator = ": " if group is library else ", "
    for child in group.groups:
        # A first place by kind alone names the child if its label cannot be read
        child.where = f"{where}{separator}{child.group_name}"
        _place(child, library, f"{where}{separator}{_label(child, group)}")


def parse_liberty(text, path="<text>"):
    """The library group of a Liberty text."""
    return _parse(text, path)


def read_liberty(path, cell=None):
    """The library group of a Liberty file; with cell given, only that cell is kept."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read Liberty file {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"Liberty file {path} is not a text file") from None
    return _parse(text, path, cell)


def _plain(value):
    """A quoted string as text, an unquoted number as a float, a number with a unit as its text."""
    if isinstance(value, EscapedString):
        return CONTINUATION.sub("", value.value)
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    if isinstance(value, (WithUnit, ArithExpression, NameBitSelection)):
        return str(value).strip('"')
    return value


def attribute(group, name, default=_REQUIRED):
    """Value of a simple attribute; a missing one is an error unless a default is given."""
    found = [item.value for item in group.attributes if item.name == name]
    if not found:
        if default is _REQUIRED:
            raise LibertyError(f"{group.where} has no attribute {name}")
        return default
    if isinstance(found[0], list):
        raise LibertyError(f"{group.where}: {name} is a complex attribute, not a simple one")
    return _plain(found[0])


def one_group(parent, kind, name):
    """The one child group of that kind whose first argument is name."""
    found = [group for group in parent.get_groups(kind) if group.args and name_of(group.args[0]) == name]
    if not found:
        if kind == "cell":
            names = ", ".join(parent.cell_names) or "none"
            raise LibertyError(f"{parent.where}: no cell {name} (cells: {names})")
        raise LibertyError(f"{parent.where} has no {kind} {name}")
    if len(found) > 1:
        raise LibertyError(f"{parent.where} has {kind} {name} {len(found)} times")
    return found[0]


def timing_type(timing):
    """The timing group's type; Liberty's default is combinational."""
    return attribute(timing, "timing_type", "combinational")


def timings(pin, kind=None, related_pin=None):
    """Timing groups of a pin, optionally of one type and from one related pin."""
    found = []
    for timing in pin.get_groups("timing"):
        if kind is not None and timing_type(timing) != kind:
            continue
        if related_pin is not None and related_pin not in str(attribute(timing, "related_pin", "")).split():
            continue
        found.append(timing)
    return found


# Tables

def _numbers(group, name):
    """Rows of numbers of a complex attribute such as values ("1, 2", "3, 4"), or None."""
    found = [item.value for item in group.attributes if item.name == name]
    if not found:
        return None
    if len(found) > 1:
        raise LibertyError(f"{group.where} has {name} {len(found)} times")
    if not isinstance(found[0], list):
        raise LibertyError(f"{group.where}: {name} is a simple attribute, not a list of numbers")
    rows = []
    for entry in found[0]:
        if isinstance(entry, (int, float)) and not isinstance(entry, bool):
            rows.append([float(entry)])
            continue
        text = CONTINUATION.sub("", name_of(entry))
        row = []
        for item in text.split(","):
            item = item.strip()
            if not NUMBER.fullmatch(item):
                raise LibertyError(f"{group.where}: {name} has {item!r}, which is not a number")
            row.append(float(item))
        rows.append(row)
    return rows


def _index(group, name):
    rows = _numbers(group, name)
    if rows is None:
        return []
    if len(rows) != 1:
        raise LibertyError(f"{group.where}: {name} has {len(rows)} arguments, not one string")
    index = rows[0]
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{group.where}: {name} does not rise strictly")
    return index


def _template_variables(group):
    """Variables of the table's template, found in its library."""
    name = name_of(group.args[0]) if group.args else ""
    if name == "scalar":
        return []
    for kind in ("lu_table_template", "power_lut_template"):
        for template in group.library.get_groups(kind):
            if template.args and name_of(template.args[0]) == name:
                return [attribute(template, f"variable_{number}") for number in (1, 2, 3)
                        if f"variable_{number}" in template]
    raise LibertyError(f"{group.where} uses template {name}, which the library does not define")


def read_table(group):
    """A table group as floats, checked against its template and its own indexes."""
    where = group.where
    variables = _template_variables(group)
    index_1 = _index(group, "index_1")
    index_2 = _index(group, "index_2")
    if "index_3" in group:
        raise LibertyError(f"{where} has index_3, and only tables of up to two indexes are read")
    values = _numbers(group, "values")
    if values is None:
        raise LibertyError(f"{where} has no values")

    if index_2 and not index_1:
        raise LibertyError(f"{where} has index_2 but no index_1")
    dimensions = 2 if index_2 else 1 if index_1 else 0
    if len(variables) != dimensions:
        raise LibertyError(f"{where} has {dimensions} indexes, its template {name_of(group.args[0])} "
                           f"{len(variables)} variables")
    shape = (len(index_1), len(index_2)) if dimensions == 2 else (1, len(index_1) or 1)
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        found = " x ".join(str(len(row)) for row in values)
        raise LibertyError(f"{where}: values are {len(values)} rows ({found} numbers), "
                           f"not {shape[0]} rows of {shape[1]}")
    return Table(group.group_name, name_of(group.args[0]), variables, index_1, index_2, values, where)


def table(parent, kind):
    """The one table group of that kind (cell_rise, rise_constraint ...) in a timing or power group."""
    found = parent.get_groups(kind)
    if not found:
        raise LibertyError(f"{parent.where} has no {kind} table")
    if len(found) > 1:
        raise LibertyError(f"{parent.where} has {kind} {len(found)} times")
    return read_table(found[0])


def _interval(index, x):
    """Lower grid position and weight of x in index, with x clamped to the index range."""
    if len(index) == 1:
        return 0, 0.0
    x = min(max(x, index[0]), index[-1])
    lower = 0
    while lower < len(index) - 2 and x > index[lower + 1]:
        lower += 1
    return lower, (x - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(lookup_table, x=None, y=None):
    """Bilinear value of a table at (x, y) on (index_1, index_2), clamped to the index ranges."""
    dimensions = 2 if lookup_table.index_2 else 1 if lookup_table.index_1 else 0
    given = sum(value is not None for value in (x, y))
    if given != dimensions or (dimensions == 1 and x is None):
        raise LibertyError(f"{lookup_table.where}: {lookup_table.kind} has {dimensions} indexes, "
                           f"{given} coordinates given")
    if dimensions == 0:
        return lookup_table.values[0][0]
    if dimensions == 1:
        row = lookup_table.values[0]
        lower, weight = _interval(lookup_table.index_1, x)
        upper = min(lower + 1, len(row) - 1)
        return row[lower] * (1 - weight) + row[upper] * weight

    row, row_weight = _interval(lookup_table.index_1, x)
    column, column_weight = _interval(lookup_table.index_2, y)
    next_row = min(row + 1, len(lookup_table.index_1) - 1)
    next_column = min(column + 1, len(lookup_table.index_2) - 1)
    values = lookup_table.values
    return ((1 - row_weight) * (1 - column_weight) * values[row][column]
            + (1 - row_weight) * column_weight * values[row][next_column]
            + row_weight * (1 - column_weight) * values[next_row][column]
            + row_weight * column_weight * values[next_row][next_column])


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
            or not isinstance(_plain(load[0][0]), float):
        raise CompareError(f"{where}: library has no capacitive_load_unit of a number and a unit")
    capacitance = _plain(load[0][0]) * _scale(f"1{name_of(load[0][1]).lower()}", "f", where)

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
