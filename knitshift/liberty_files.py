"""Liberty files read with liberty-parser.

liberty-parser keeps no file name, line or parent, so each group it returns is
given the place that messages name. The functions here find groups and attributes
with such messages and read lookup tables as floats, for knitshift.compare and the
Verilog writer of knitshift.views.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParser, LibertyParserError
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString, NameBitSelection, WithUnit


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


def plain_value(value):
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
    return plain_value(found[0])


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
